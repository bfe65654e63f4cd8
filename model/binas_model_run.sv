// Binas model record

`timescale 1ns/1ps

module binas_model_run;

    localparam real TRACK_NS = 25;
    localparam real FIRST_RISE_NS = 10;
    localparam real PI = 3.14159265358979;

    real        vinp = 0.8;
    real        vinn = 0.8;
    real        vrefp = 1.2;
    real        vrefn = 0.4;
    real        vcm = 0.8;
    logic       clk = 0;
    logic       en = 0;
    logic       spd = 1;
    logic [9:0] data;
    logic       done;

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

    real    period_ns = 100;
    int     conversions = 0;
    int     spd_level = 1;
    string  sine;
    string  inputs;
    string  out;
    real    amplitude;
    real    frequency;
    real    phase;
    real    offset;
    bit     from_sine;
    int     input_file;
    int     out_file;
    int     finished;
    int     lost = 0;
    bit     recording = 0;
    bit     flagged;

    // Record the code of each flagged conversion of the record
    always @(posedge done)
        if (recording) begin
            flagged = 1;
            $fdisplay(out_file, "%0d", data);
        end

    // Read the next input, which must be a number alone on its line
    function automatic real next_input(int index);
        string text;
        real value;
        int first = -1;
        int last = -1;
        if ($fgets(text, input_file) <= 0)
            $fatal(1, "binas_model_run: %s ends before input %0d", inputs, index + 1);
        if (text[text.len() - 1] != "\n")
            $fatal(1, "binas_model_run: %s line %0d is cut short", inputs, index + 1);
        for (int i = 0; i < text.len(); i++)
            if (text[i] != " " && text[i] != "\t" && text[i] != "\n" && text[i] != 8'd13) begin
                if (!((text[i] >= "0" && text[i] <= "9") || text[i] == "+" || text[i] == "-" || text[i] == "." || text[i] == "e" || text[i] == "E")
                        || (last >= 0 && last < i - 1))
                    $fatal(1, "binas_model_run: %s line %0d is not one number: %s", inputs, index + 1, text);
                if (first < 0)
                    first = i;
                last = i;
            end
        if (first < 0 || $sscanf(text.substr(first, last), "%f", value) != 1)
            $fatal(1, "binas_model_run: %s line %0d is not one number: %s", inputs, index + 1, text);
        return value;
    endfunction

    initial begin
        int count;
        real sample_ns;
        real difference;

        // Read the record's settings
        void'($value$plusargs("period_ns=%f", period_ns));
        void'($value$plusargs("spd=%d", spd_level));
        if (!$value$plusargs("conversions=%d", conversions) || conversions <= 0)
            $fatal(1, "binas_model_run: +conversions=N is needed");
        if (!$value$plusargs("out=%s", out))
            $fatal(1, "binas_model_run: +out=FILE is needed");
        from_sine = $value$plusargs("sine=%s", sine);
        if (from_sine == $value$plusargs("inputs=%s", inputs))
            $fatal(1, "binas_model_run: give exactly one of +sine=AMP,FREQ_HZ,PHASE_RAD,OFFSET and +inputs=FILE");
        if (from_sine) begin
            count = $sscanf(sine, "%f,%f,%f,%f", amplitude, frequency, phase, offset);
            if (count != 4)
                $fatal(1, "binas_model_run: +sine=%s is not AMP,FREQ_HZ,PHASE_RAD,OFFSET", sine);
        end else begin
            input_file = $fopen(inputs, "r");
            if (input_file == 0)
                $fatal(1, "binas_model_run: cannot open %s", inputs);
        end
        if (period_ns <= TRACK_NS)
            $fatal(1, "binas_model_run: the period must be longer than the %0.0f ns track phase", TRACK_NS);
        out_file = $fopen(out, "w");
        if (out_file == 0)
            $fatal(1, "binas_model_run: cannot write %s", out);
        spd = spd_level != 0;
        $display("binas_model_run: %0d conversions, %0.1f ns period, spd %0d", conversions, period_ns, spd);

        // Enable, then convert, setting each input during its track phase
        // EN rises while CLK is low, so the first CLK rise clears the logic.
        #(FIRST_RISE_NS / 2);
        en = 1;
        #(FIRST_RISE_NS / 2);
        for (int k = 0; k < conversions; k++) begin
            sample_ns = FIRST_RISE_NS + k * period_ns + TRACK_NS;
            difference = from_sine ? offset + amplitude * $sin(2 * PI * frequency * sample_ns * 1e-9 + phase) : next_input(k);
            vinp = vcm + difference / 2;
            vinn = vcm - difference / 2;
            clk = 1;
            #(TRACK_NS);
            clk = 0;
            flagged = 0;
            recording = 1;
            #(period_ns - TRACK_NS);
            if (!flagged) begin
                lost++;
                $fdisplay(out_file, "-1");
            end
            if ((k + 1) % 262144 == 0)
                $display("binas_model_run: %0d conversions", k + 1);
        end
        $fclose(out_file);
        $display("binas_model_run: done, %0d conversions lost", lost);
        $finish;
    end

endmodule
