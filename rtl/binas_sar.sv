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
    // ahead of ready, so the comparator sees one buffer pin and the buffer drives the rest. The
    // buffer is a buf_6: with a buf_4 and the faster nand2b_1 clock gates tried first, the flow
    // found the decisions 0.03 ns late for the flip-flops' setup at ss_cold.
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
    // From D8 on, a gated copy idles high and follows ready only while its bit is enabled: it
    // falls with the ready low that opens the bit and rises with the ready that announces the
    // bit's decision. Idle high, a flip-flop's master latch is closed, so the decisions of the
    // other bits do not toggle it. A capture changes the enables while ready is still high, which
    // these gates ignore; the enable that closes a bit must fall before ready does (the flow
    // times it). D9's enable rises as the conversion is armed, too close to the first ready for
    // that gate, so D9 keeps the kit's latch gate, which idles low and takes its enable up to the
    // first ready's rise.
    for (genvar k = 0; k < 10; k++) begin : g_bit
        logic decided_p;
        logic decided_n;

        binas_clock_gate #(.IDLE_HIGH(k < 9)) gate (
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
    // It is the kit's latch gate: the result's flip-flops are cleared by EN alone, and a gate that
    // idles high gives a rising edge when a clear drops bit 0's enable while ready is low, which
    // loaded the cleared bits as a code.
    binas_clock_gate #(.IDLE_HIGH(0)) load_gate (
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
    // a short EN pulse. It takes the arming flag too, which EN clears and only a track fall sets:
    // an EN pulse too short to clear every bit can still cut ready's high phase short, and a gate
    // of D8 to D0 whose enable then falls after ready opens its bit again, so a conversion that EN
    // has touched flags no code.
    binas_done_gate done_gate (
        .late   (done_late),
        .early  (done_early),
        .loaded (loaded),
        .armed  (armed),
        .done   (done)
    );

endmodule

// Buffer of one comparator output
module binas_input_buffer (
    input  logic a,
    output logic x
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__buf_6 kit_buffer (
        .A (a),
        .X (x)
    );
`else
    assign x = a;
`endif

endmodule

// Clock gate of one SAR bit
// Idle high, the gated clock is ready or the inverted enable. An enable that changes while ready
// is high leaves it high, and one that rises while ready is low only lowers it, so no latch is
// needed: the one edge that captures is ready rising while enabled. The kit's or2_0 passes ready
// in 0.26 ns at ss_cold with two flip-flops on it, against 0.25 ns for the latch gate and 0.19 ns
// for an or2b_1 or a nand2b_1 (one transistor run of the extracted cells with an 80 ps edge);
// with nand2b_1 gates a P decision reached the flip-flops inside their setup time at ss_cold
// (capture bench). Idle low, it is the kit's latch gate, whose latch follows the enable only
// while ready is low.
module binas_clock_gate #(
    parameter bit IDLE_HIGH = 1
) (
    input  logic clock,
    input  logic enable,
    output logic gated
);

    if (IDLE_HIGH) begin : g_high
`ifdef SYNTHESIS
        sky130_fd_sc_hd__or2_0 kit_gate (
            .A (clock),
            .B (~enable),
            .X (gated)
        );
`else
        assign gated = clock | ~enable;
`endif
    end else begin : g_low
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
    end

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
    input  logic armed,
    output logic done
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__and4_1 kit_and (
        .A (late),
        .B (early),
        .C (loaded),
        .D (armed),
        .X (done)
    );
`else
    assign done = late & early & loaded & armed;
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
