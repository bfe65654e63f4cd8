// Binas logic for co-simulation

module binas_cosim (
    input  logic [4:0]  in_bits,
    output logic [30:0] out_bits
);

    logic [8:0] up;
    logic [8:0] dn;
    logic       stop;
    logic       last;
    logic       done;
    logic [9:0] data;

    binas_sar sar (
        .track (in_bits[0]),
        .en    (in_bits[1]),
        .outp  (in_bits[2]),
        .outn  (in_bits[3]),
        .ready (in_bits[4]),
        .up    (up),
        .dn    (dn),
        .stop  (stop),
        .last  (last),
        .done  (done),
        .data  (data)
    );

    assign out_bits = {data, done, last, stop, dn, up};

endmodule
