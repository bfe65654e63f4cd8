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
    output logic       last,
    output logic       done,
    output logic [9:0] data
);

    logic       clear_n;
    logic       armed;
    logic [9:0] bit_p;
    logic [9:0] bit_n;
    logic [9:0] decided;
    logic [9:0] enable;
    logic [9:0] strobe;
    logic       load;
    logic       done_early;
    logic       done_late;
    logic       loaded;
    logic       decision_p;
    logic       decision_n;

    // Take the decisions through one kit buffer each
    // outp and outn fan out to eleven flip-flops, which the comparator's output stage cannot drive
    // ahead of ready, so the comparator sees one buffer pin and the buffer drives the rest.
    binas_input_buffer buffer_p (
        .a (outp),
        .x (decision_p)
    );

    binas_input_buffer buffer_n (
        .a (outn),
        .x (decision_n)
    );

    // Clear the conversion on track or disable
    assign clear_n = en & ~track;

    // Arm the conversion as track falls
    // EN rising while CLK is low would otherwise restart the ring on the held sample while the
    // plates still return to VCM, so a conversion only follows a track fall with EN high.
    binas_arm arm (
        .track (track),
        .en    (en),
        .armed (armed)
    );

    // Open one bit at a time, D9 first
    assign decided = bit_p | bit_n;
    assign enable  = {armed & ~decided[9], decided[9:1] & ~decided[8:0]};

    // Capture each decision on its own gated copy of ready
    // The gate's latch follows the enable only while ready is low, so the enable that a capture
    // changes reaches the next bit only with the next ready pulse.
    for (genvar k = 0; k < 10; k++) begin : g_bit
        logic decided_p;
        logic decided_n;

        binas_clock_gate gate (
            .clock  (ready),
            .enable (enable[k]),
            .gated  (strobe[k])
        );

        always_ff @(posedge strobe[k] or negedge clear_n)
            if (!clear_n) begin
                decided_p <= 1'b0;
                decided_n <= 1'b0;
            end else begin
                decided_p <= decision_p;
                decided_n <= decision_n;
            end

        assign bit_p[k] = decided_p;
        assign bit_n[k] = decided_n;
    end

    // Drive capacitor i from decision i + 1, P side down on a 1
    assign dn = bit_p[9:1];
    assign up = bit_n[9:1];

    // Flag the last cycle and the end of the conversion
    assign last = decided[1];
    assign stop = decided[0];

    // Raise done and load the result on the capture of D0
    // DATA[0] takes outp on D0's own ready, so no strobe is formed from the decision. A second
    // gate on bit 0's enable clocks the result, which keeps eleven flip-flops off D0's strobe.
    binas_clock_gate load_gate (
        .clock  (ready),
        .enable (enable[0]),
        .gated  (load)
    );

    always_ff @(posedge load or negedge clear_n)
        if (!clear_n)
            done_early <= 1'b0;
        else
            done_early <= 1'b1;

    // Note the load beside the result
    // A short EN pulse can clear the result's flip-flops, whose resets take EN directly, and be
    // swallowed by the clear gate in front of done_early. A flag with the result's own reset
    // keeps DONE from flagging the cleared code.
    always_ff @(posedge load or negedge en)
        if (!en) begin
            data   <= 10'd0;
            loaded <= 1'b0;
        end else begin
            data   <= {bit_p[9:1], decision_p};
            loaded <= 1'b1;
        end

    // Hold DONE back behind DATA
    // DATA and done leave flip-flops on the same strobe, so DONE passes a kit delay cell to rise
    // after every DATA output has settled. The flow times the margin.
    binas_done_delay done_delay (
        .a (done_early),
        .x (done_late)
    );

    // Drop DONE with the undelayed flags
    // EN or track clears done_early at once, while the delay cell's output falls only after its
    // delay, so DONE takes both flags and the load flag, and never rises on a cleared code after
    // a short EN pulse.
    binas_done_gate done_gate (
        .late   (done_late),
        .early  (done_early),
        .loaded (loaded),
        .done   (done)
    );

endmodule

// Buffer of one comparator output
module binas_input_buffer (
    input  logic a,
    output logic x
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__buf_4 kit_buffer (
        .A (a),
        .X (x)
    );
`else
    assign x = a;
`endif

endmodule

// Clock gate of one SAR bit
module binas_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 kit_gate (
        .CLK  (clock),
        .GATE (enable),
        .GCLK (gated)
    );
`else
    logic held;

    always_latch
        if (!clock)
            held = enable;

    assign gated = clock & held;
`endif

endmodule

// Delay of DONE behind DATA
module binas_done_delay (
    input  logic a,
    output logic x
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlygate4sd3_1 kit_delay (
        .A (a),
        .X (x)
    );
`else
    assign x = a;
`endif

endmodule

// DONE from the delayed and the undelayed flags
module binas_done_gate (
    input  logic late,
    input  logic early,
    input  logic loaded,
    output logic done
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__and3_1 kit_and (
        .A (late),
        .B (early),
        .C (loaded),
        .X (done)
    );
`else
    assign done = late & early & loaded;
`endif

endmodule

// Conversion arming flip-flop
module binas_arm (
    input  logic track,
    input  logic en,
    output logic armed
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dfrtn_1 kit_flop (
        .CLK_N   (track),
        .D       (1'b1),
        .RESET_B (en),
        .Q       (armed)
    );
`else
    always_ff @(negedge track or negedge en)
        if (!en)
            armed <= 1'b0;
        else
            armed <= 1'b1;
`endif

endmodule
