// Binas SAR logic

module binas_sar (
    input  logic       track,
    input  logic       en,
    input  logic       outp,
    input  logic       outn,
    input  logic       ready,
    output logic [8:0] up,
    output logic [8:0] dn,
    output logic       stop,
    output logic       done,
    output logic [9:0] data
);

    logic       clear_n;
    logic [3:0] step;
    logic [9:0] strobe;
    logic [9:0] bit_p;
    logic [9:0] bit_n;

    // Clear the conversion on track or disable
    assign clear_n = en & ~track;

    // Count ready pulses on the falling edge, so a strobe select never moves while ready is high
    always_ff @(negedge ready or negedge clear_n)
        if (!clear_n)
            step <= 4'd0;
        else if (step != 4'd10)
            step <= step + 4'd1;

    // Decode one strobe per decision, D9 first
    always_comb
        for (int k = 0; k < 10; k++)
            strobe[k] = ready & (step == 4'(9 - k));

    // Capture each decision on its own strobe
    for (genvar k = 0; k < 10; k++) begin : g_bit
        logic decided_p;
        logic decided_n;

        always_ff @(posedge strobe[k] or negedge clear_n)
            if (!clear_n) begin
                decided_p <= 1'b0;
                decided_n <= 1'b0;
            end else begin
                decided_p <= outp;
                decided_n <= outn;
            end

        assign bit_p[k] = decided_p;
        assign bit_n[k] = decided_n;
    end

    // Drive capacitor i from decision i + 1, P side down on a 1
    assign dn = bit_p[9:1];
    assign up = bit_n[9:1];

    // Stop the ring once D0 is in
    assign stop = bit_p[0] | bit_n[0];

    // Flag completion half a ring cycle after D0, on the falling edge of the tenth ready
    always_ff @(negedge ready or negedge clear_n)
        if (!clear_n)
            done <= 1'b0;
        else if (step == 4'd9)
            done <= 1'b1;

    // Load the result on done, kept through the next track phase
    always_ff @(posedge done or negedge en)
        if (!en)
            data <= 10'd0;
        else
            data <= bit_p;

endmodule
