// Binas logic bench around the model

`timescale 1ns/1ps

module logic_bench;

    localparam real FULL_SCALE = 1.6;
    localparam real LSB = FULL_SCALE / 1024.0;

    real        vinp, vinn;
    real        vrefp = 1.2, vrefn = 0.4, vcm = 0.8;
    logic       clk, en, spd;
    logic [9:0] data;
    logic       done;

    int         failures;
    int         conversions;
    int         completed;
    int         aborted;
    real        setup_ns;
    real        data_changed;
    int         done_count;
    int         short_codes;
    int         short_wrong;
    real        clk_rose;
    bit         short_track;
    int         count_at_fall;
    bit         counting;
    bit         must_finish;
    bit         was_disturbed;
    real        clk_fell;
    real        en_fell;
    real        en_rose;
    real        en_window_ns;
    int         readies;
    int         conversion_id;
    int         flag_checks;
    int         abort_checks;
    int         short_en_done;
    real        pulse_widths[5] = '{0.2, 0.5, 1.0, 2.0, 5.0};
    int         pulse_index;
    real        en_width;
    bit         settled;

    // A DONE that starts while the clear is still on its way belongs to the conversion before
    localparam real CLEAR_GRACE = 1.0;

    // Random inputs keep 0.01 LSB from every code edge
    localparam real EDGE_CLEARANCE = 0.01 * LSB;

    // Last and stop must follow their capture within the fastest ring period
    localparam real FLAG_NS = 2.5;

    // EN minimum pulse width of the datasheet
    // At ss_cold the routed clear gate (nor2b_4) takes 0.42 ns to pass EN's fall, and the kit
    // flip-flops need a reset pulse of 0.42 ns. A shorter pulse can clear the result and leave the
    // decisions, so only a pulse of this width or more must abort the conversion.
    localparam real EN_MIN_PULSE_NS = 1.0;

    typedef enum {CHANGE_EN, CHANGE_SPD, CHANGE_CLK} change_t;

    binas_model adc (
        .vinp  (vinp),
        .vinn  (vinn),
        .vrefp (vrefp),
        .vrefn (vrefn),
        .vcm   (vcm),
        .clk   (clk),
        .en    (en),
        .spd   (spd),
        .data  (data),
        .done  (done)
    );

    // Annotate the routed netlist's delays
`ifdef SDF_SCOPE
    initial begin
        string sdf;

        if ($value$plusargs("sdf=%s", sdf))
            $sdf_annotate(sdf, `SDF_SCOPE);
    end
`endif

    // Track the last DATA change
    always @(data)
        data_changed = $realtime;

    // Note a track phase shorter than the 25 ns that CLK high must last
    // A CLK pulse of 2 ns starts a conversion before the plates are back at VCM, so its code is
    // counted apart rather than held to the model's.
    always @(posedge clk)
        clk_rose = $realtime;

    always @(negedge clk)
        short_track = $realtime - clk_rose < 24.999;

    // Note the edges that end a conversion
    // A conversion counts its ready pulses only from a CLK fall with EN high, since after EN falls
    // the model's ring restarts on the held sample while the logic stays disarmed.
    // A conversion whose EN rose inside the window before CLK fell may or may not be armed, so its
    // flags are not checked. The tasks note EN's rise before they raise it, because a rise on the
    // same step as CLK's fall would race an always block.
    always @(negedge clk) begin
        clk_fell = $realtime;
        readies = 0;
        settled = (en === 1'b1) && $realtime - en_rose >= en_window_ns;
    end

    always @(negedge en) begin
        en_fell = $realtime;
        settled = 1'b0;
    end

    always @(posedge clk)
        settled = 1'b0;

    always @(negedge clk or negedge en or posedge clk)
        conversion_id++;

    // Check last after the ninth capture and stop after the tenth
    always @(posedge adc.ready) begin
        int count;
        int id;

        readies++;
        count = readies;
        id = conversion_id;
        fork
            begin
                #(FLAG_NS);
                if (id == conversion_id && settled) begin
                    flag_checks++;
                    if (adc.sar.last !== (count >= 9) || adc.sar.stop !== (count >= 10)) begin
                        failures++;
                        $display("logic_bench: last %b and stop %b %.1f ns after ready %0d, at %.3f ns",
                                 adc.sar.last, adc.sar.stop, FLAG_NS, count, $realtime);
                    end
                end
            end
        join_none
    end

    // Check every code that DONE flags
    always @(posedge done) begin
        logic [9:0] expected;

        // Refuse a DONE after CLK rose or EN fell, until CLK falls again
        if (clk === 1'b1 && $realtime - clk_rose > CLEAR_GRACE) begin
            failures++;
            $display("logic_bench: DONE rose %.3f ns into a track phase, at %.3f ns", $realtime - clk_rose, $realtime);
        end
        if (en_fell > clk_fell && en_width >= EN_MIN_PULSE_NS && $realtime - en_fell > CLEAR_GRACE) begin
            failures++;
            $display("logic_bench: DONE rose %.3f ns after a %.1f ns EN pulse in the same conversion, at %.3f ns",
                     $realtime - en_fell, en_width, $realtime);
        end

        if (en_fell > clk_fell && en_width < EN_MIN_PULSE_NS)
            short_en_done++;

        done_count++;
        if ($realtime - data_changed < setup_ns) begin
            failures++;
            $display("logic_bench: DATA changed %.3f ns before DONE at %.3f ns", $realtime - data_changed, $realtime);
        end
        #0.001;
        expected = adc.expected;
        if (short_track) begin
            short_codes++;
            if (data !== expected)
                short_wrong++;
        end else if (data !== expected) begin
            failures++;
            $display("logic_bench: code %0d, expected %0d, at %.3f ns", data, expected, $realtime);
        end
    end

    // Set a differential input in volts
    task automatic set_input(input real difference);
        vinp = vcm + difference / 2.0;
        vinn = vcm - difference / 2.0;
    endtask

    // Draw a differential input within the full scale, clear of the code edges
    // An input within EDGE_CLEARANCE of a decision threshold is decided by the last microvolts of
    // the plates' settling rather than by the logic (an input 8e-6 LSB above D0's threshold gave
    // one code low at ff_hot), so it is drawn again.
    function automatic real random_input();
        real difference;
        do
            difference = ($urandom_range(0, 1 << 20) / real'(1 << 20) - 0.5) * FULL_SCALE;
        while (adc.ideal_code(difference - EDGE_CLEARANCE) != adc.ideal_code(difference + EDGE_CLEARANCE));
        return difference;
    endfunction

    // Close the previous conversion as CLK falls for the next one
    // A DONE that follows CLK rising by less than its delay still belongs to the conversion
    // before, so every conversion is counted from its CLK fall to the next.
    task automatic start(input bit must_complete, input bit disturbed);
        int pulses;

        if (counting) begin
            pulses = done_count - count_at_fall;
            conversions++;
            if (pulses > 0)
                completed++;
            else if (was_disturbed)
                aborted++;
            if (must_finish && pulses != 1) begin
                failures++;
                $display("logic_bench: %0d DONE pulses in a conversion that must complete, before %.3f ns",
                         pulses, $realtime);
            end
        end
        counting = 1'b1;
        count_at_fall = done_count;
        must_finish = must_complete;
        was_disturbed = disturbed;
        clk = 1'b0;
    endtask

    // Convert once, with CLK high for 25 ns of the period
    task automatic convert(input real period, input bit must_complete);
        clk = 1'b1;
        #25;
        start(must_complete, 1'b0);
        #(period - 25.0);
    endtask

    // Disturb one conversion at an offset from CLK falling, then check the next one
    // A negative offset lands in the track phase. EN and CLK pulses take the widths in turn.
    task automatic disturb(input change_t signal, input real offset, input real period);
        real width;

        width = pulse_widths[pulse_index % $size(pulse_widths)];
        if (signal != CHANGE_SPD)
            pulse_index++;
        set_input(random_input());
        clk = 1'b1;
        fork
            begin
                #25;
                start(1'b0, 1'b1);
                #(period - 25.0);
            end
            begin
                #(25.0 + offset);
                case (signal)
                    CHANGE_EN: begin
                        abort_checks++;
                        en_width = width;
                        en = 1'b0;
                        #(width);
                        en_rose = $realtime;
                        en = 1'b1;
                    end
                    CHANGE_SPD: spd = ~spd;
                    CHANGE_CLK: begin
                        abort_checks++;
                        clk = ~clk;
                        #(width) clk = ~clk;
                    end
                endcase
            end
        join

        // Recover with SPD restored
        spd = (period < 500.0);
        set_input(random_input());
        convert(period, 1'b1);
    endtask

    initial begin
        int seed;
        real period;

        failures = 0;
        conversions = 0;
        completed = 0;
        aborted = 0;
        done_count = 0;
        short_codes = 0;
        short_wrong = 0;
        clk_rose = 0.0;
        clk_fell = 0.0;
        en_fell = 0.0;
        en_rose = 0.0;
        readies = 0;
        conversion_id = 0;
        flag_checks = 0;
        abort_checks = 0;
        short_en_done = 0;
        pulse_index = 0;
        en_width = 0.0;
        settled = 1'b0;
        short_track = 1'b0;
        data_changed = 0.0;
        if (!$value$plusargs("setup_ns=%f", setup_ns))
            setup_ns = 0.0;
        if (!$value$plusargs("en_window_ns=%f", en_window_ns)) begin
            $display("logic_bench: no +en_window_ns");
            $finish;
        end
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        void'($urandom(seed));

        // Reset, then start in fast mode
        en = 1'b0;
        spd = 1'b1;
        clk = 1'b1;
        set_input(LSB / 4.0);
        #100;
        en_rose = $realtime;
        en = 1'b1;
        convert(100.0, 1'b0);

        // Convert random inputs in both modes
        $display("logic_bench: random inputs");
        for (int i = 0; i < 400; i++) begin
            set_input(random_input());
            convert(100.0, 1'b1);
        end
        spd = 1'b0;
        for (int i = 0; i < 40; i++) begin
            set_input(random_input());
            convert(1000.0, 1'b1);
        end
        spd = 1'b1;

        // Convert a quarter LSB either side of every code edge
        $display("logic_bench: code edges");
        for (int code = 1; code < 1024; code++)
            for (int side = -1; side <= 1; side += 2) begin
                set_input((code - 512) * LSB + side * LSB / 4.0);
                convert(100.0, 1'b1);
            end

        // Change EN, SPD and CLK at every phase of a conversion
        $display("logic_bench: EN, SPD and CLK changes");
        for (int mode = 1; mode >= 0; mode--) begin
            spd = mode;
            period = mode ? 100.0 : 1000.0;
            for (real offset = -20.0; offset < (mode ? 72.0 : 970.0); offset += (mode ? 0.25 : 2.5)) begin
                if (offset > -2.0 && offset < 0.0)
                    continue;
                disturb(CHANGE_EN, offset, period);
                disturb(CHANGE_SPD, offset, period);
                disturb(CHANGE_CLK, offset, period);
            end
            spd = 1'b1;
        end

        // Close the last conversion
        clk = 1'b1;
        #25;
        start(1'b0, 1'b0);
        $display("logic_bench: %0d conversions, %0d completed, %0d disturbed ones aborted",
                 conversions, completed, aborted);
        $display("logic_bench: %0d codes after a CLK high phase under 25 ns were not checked, %0d of them differ from the model's",
                 short_codes, short_wrong);
        $display("logic_bench: last and stop checked after %0d captures, %0d EN and CLK pulses of 0.2 to 5 ns",
                 flag_checks, abort_checks);
        $display("logic_bench: EN pulses of %.1f ns or more must abort, %0d shorter ones gave DONE",
                 EN_MIN_PULSE_NS, short_en_done);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
