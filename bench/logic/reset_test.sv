// Binas logic reset test

`timescale 1ns/1ps

module reset_test;

    logic       track, en, outp, outn, ready;
    logic [8:0] up, dn;
    logic       stop, last, done;
    logic [9:0] data;
    int         unknowns;

    binas_sar dut (
        .track (track),
        .en    (en),
        .outp  (outp),
        .outn  (outn),
        .ready (ready),
        .up    (up),
        .dn    (dn),
        .stop  (stop),
        .last  (last),
        .done  (done),
        .data  (data)
    );

    // Count unknown output bits
    task automatic check(input string phase);
        logic [31:0] outputs;
        int count;
        outputs = {up, dn, stop, last, done, data};
        count = 0;
        for (int i = 0; i < 31; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        if (count > 0)
            $display("reset_test: %0d unknown outputs %s (up %b dn %b stop %b last %b done %b data %b)",
                     count, phase, up, dn, stop, last, done, data);
        else
            $display("reset_test: outputs known %s", phase);
        unknowns += count;
    endtask

    // Annotate the routed netlist's delays
`ifdef SDF_SCOPE
    initial begin
        string sdf;

        if ($value$plusargs("sdf=%s", sdf))
            $sdf_annotate(sdf, `SDF_SCOPE);
    end
`endif

    initial begin
        unknowns = 0;

        // Hold EN low with every other input unknown
        en = 1'b0;
        track = 1'bx;
        outp = 1'bx;
        outn = 1'bx;
        ready = 1'bx;
        #20 check("with EN low and the other inputs unknown");

        // Settle the comparator and enter track
        track = 1'b1;
        outp = 1'b0;
        outn = 1'b0;
        ready = 1'b0;
        #20 check("with EN low in track");

        // Enable in track, then start a conversion without a decision
        en = 1'b1;
        #20 check("after EN rises in track");
        track = 1'b0;
        #20 check("after track falls");

        // Pulse ready once with a decision, then abort on track
        outp = 1'b1;
        ready = 1'b1;
        #5 check("after the first decision");
        outp = 1'b0;
        ready = 1'b0;
        track = 1'b1;
        #20 check("after an aborted conversion");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
