// Binas real-number model

`timescale 1ns/1ps

module binas_model (input real vinp, vinn, vrefp, vrefn, vcm, input logic clk, en, spd, output logic [9:0] data, output logic done);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI = 3.14159265358979;

    // Parameters, ideal until the file sets them
    real weight_p [0:8];
    real weight_n [0:8];
    real residual [0:8];
    real capacitance_p = 0.63e-12;
    real capacitance_n = 0.63e-12;
    real temperature = 27;
    real offset = 0;
    real noise = 0;
    real decision_ns = 0.55;
    real decision_input = 0.8e-3;
    real regeneration_ns = 0.02;
    real fastest_ns = 0.45;
    real fastest_input = 0.1;
    real reset_ns = 0.2;
    real start_fast_ns = 1.0;
    real start_slow_ns = 2.0;
    real period_fast_ns = 3.8;
    real high_fast_ns = 1.9;
    real period_slow_ns = 25;
    real high_slow_ns = 12.5;
    real wait_fast_ns = 0.8;
    real wait_slow_ns = 5;
    real path_ns = 1.1;
    real leave_ns = 0.4;
    real settle_ns = 1.6;
    bit  silent = 0;

    // Logic that is built, with the comparator outputs and track from this model
    logic       outp = 0;
    logic       outn = 0;
    logic       ready = 0;
    logic [8:0] up;
    logic [8:0] dn;
    logic       stop;
    logic       last;

    binas_sar sar (
        .track (clk),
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

    // Held sample, and the code that an ideal SAR with these weights and offset gives for it
    real        held_p;
    real        held_n;
    real        dac_at_sample;
    logic [9:0] expected;

    // Each bit's share of the top-plate difference once settled, the part of it still to come
    // when its last move started, its driver state (1 to VREFN on the P side, -1 to VREFP, 0 at
    // VCM) and the time at which that move starts
    real settled [0:8];
    real change [0:8];
    int  target [0:8];
    real moved_at [0:8];
    real settled_sum = 0;

    int         conversion = 0;
    logic [63:0] state = 64'h9e3779b97f4a7c15;

    // Read one key of the parameter file
    function automatic void set(string key, real value, int line);
        int index;
        index = key.len() == 9 ? int'(key[8]) - 48 : -1;
        if (index >= 0 && index <= 8 && key.substr(0, 7) == "weight_p")
            weight_p[index] = value;
        else if (index >= 0 && index <= 8 && key.substr(0, 7) == "weight_n")
            weight_n[index] = value;
        else if (index >= 0 && index <= 8 && key.substr(0, 7) == "residual")
            residual[index] = value;
        else if (key == "capacitance_p") capacitance_p = value;
        else if (key == "capacitance_n") capacitance_n = value;
        else if (key == "temperature") temperature = value;
        else if (key == "offset") offset = value;
        else if (key == "noise") noise = value;
        else if (key == "decision_ns") decision_ns = value;
        else if (key == "decision_input") decision_input = value;
        else if (key == "regeneration_ns") regeneration_ns = value;
        else if (key == "fastest_ns") fastest_ns = value;
        else if (key == "fastest_input") fastest_input = value;
        else if (key == "reset_ns") reset_ns = value;
        else if (key == "start_fast_ns") start_fast_ns = value;
        else if (key == "start_slow_ns") start_slow_ns = value;
        else if (key == "period_fast_ns") period_fast_ns = value;
        else if (key == "high_fast_ns") high_fast_ns = value;
        else if (key == "period_slow_ns") period_slow_ns = value;
        else if (key == "high_slow_ns") high_slow_ns = value;
        else if (key == "wait_fast_ns") wait_fast_ns = value;
        else if (key == "wait_slow_ns") wait_slow_ns = value;
        else if (key == "path_ns") path_ns = value;
        else if (key == "leave_ns") leave_ns = value;
        else if (key == "settle_ns") settle_ns = value;
        else if (key == "silent") silent = value != 0;
        else $fatal(1, "binas_model: line %0d: unknown key %s", line, key);
    endfunction

    // Split a line into words at spaces, tabs and the line end
    string words [0:3];

    function automatic int split(string text);
        int count = 0;
        int first = -1;
        for (int i = 0; i <= text.len(); i++)
            if (i == text.len() || text[i] == " " || text[i] == "\t" || text[i] == "\n" || text[i] == 8'd13) begin
                if (first >= 0) begin
                    if (count < 4)
                        words[count] = text.substr(first, i - 1);
                    count++;
                end
                first = -1;
            end else if (first < 0)
                first = i;
        return count;
    endfunction

    // Accept a number of nothing but digits, sign, point and exponent
    function automatic bit numeric(string word);
        for (int i = 0; i < word.len(); i++)
            if (!((word[i] >= "0" && word[i] <= "9") || word[i] == "+" || word[i] == "-" || word[i] == "." || word[i] == "e" || word[i] == "E"))
                return 0;
        return word.len() > 0;
    endfunction

    // Check what the timing and noise laws need
    function automatic void check();
        if (capacitance_p <= 0 || capacitance_n <= 0 || noise < 0 || decision_input <= 0 || fastest_input <= decision_input
                || regeneration_ns < 0 || fastest_ns <= 0 || fastest_ns > decision_ns || reset_ns < 0
                || high_fast_ns <= 0 || period_fast_ns <= high_fast_ns || high_slow_ns <= 0 || period_slow_ns <= high_slow_ns
                || wait_fast_ns < 0 || wait_slow_ns < 0 || path_ns < 0 || leave_ns < 0 || settle_ns <= leave_ns || reset_ns >= period_fast_ns - high_fast_ns || reset_ns >= period_slow_ns - high_slow_ns)
            $fatal(1, "binas_model: a parameter is out of its range");
        for (int k = 0; k < 9; k++)
            if (weight_p[k] <= 0 || weight_n[k] <= 0 || residual[k] <= -1 || residual[k] >= 1)
                $fatal(1, "binas_model: weight or residual of bit %0d is out of its range", k);
    endfunction

    function automatic void load(string path);
        int file;
        int line = 0;
        string text;
        string first;
        string number;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "binas_model: cannot open %s", path);
        while ($fgets(text, file) > 0) begin
            line++;
            if (text[text.len() - 1] != "\n")
                $fatal(1, "binas_model: %s line %0d is cut short", path, line);
            if (split(text) == 0)
                continue;
            first = words[0];
            number = words[2];
            if (first[0] == "#")
                continue;
            if (split(text) != 3 || words[1] != "=" || !numeric(number) || $sscanf(number, "%f", value) != 1)
                $fatal(1, "binas_model: %s line %0d is not 'key = number': %s", path, line, text);
            set(words[0], value, line);
        end
        $fclose(file);
        check();
    endfunction

    // Draw from the model's own generator, so both simulators give the same sequence
    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return (real'(state[63:11]) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * PI * uniform());
    endfunction

    // Start from the file and seed named on the command line
    initial begin
        string path;
        longint seed;
        for (int k = 0; k < 9; k++) begin
            weight_p[k] = 2.0 ** k;
            weight_n[k] = 2.0 ** k;
            residual[k] = 0;
            settled[k] = 0;
            change[k] = 0;
            target[k] = 0;
            moved_at[k] = -1e9;
        end
        if ($value$plusargs("binas_params=%s", path))
            load(path);
        prepare();
        if ($value$plusargs("seed=%d", seed))
            state = 64'h9e3779b97f4a7c15 ^ (64'(seed) * 64'hbf58476d1ce4e5b9);
        for (int k = 0; k < 8; k++)
            void'(uniform());
    end

    // Bottom-plate level of a driver state, relative to VCM
    function automatic real level_p(int drive);
        return drive > 0 ? vrefn - vcm : (drive < 0 ? vrefp - vcm : 0);
    endfunction

    function automatic real level_n(int drive);
        return drive > 0 ? vrefp - vcm : (drive < 0 ? vrefn - vcm : 0);
    endfunction

    // Share of a move still to come, elapsed ns after the logic edge
    // The plate holds until the driver leaves VCM, then settles exponentially so that the
    // settling bench's residual remains at its decision instant.
    real rate [0:8];
    real horizon [0:8];

    function automatic void prepare();
        real size;
        for (int k = 0; k < 9; k++) begin
            size = residual[k] < 0 ? -residual[k] : residual[k];
            rate[k] = size > 0 ? $ln(1.0 / size) / (settle_ns - leave_ns) : 0;
            horizon[k] = size > 0 ? leave_ns + 40.0 / rate[k] : leave_ns;
        end
    endfunction

    function automatic real remaining(int k, real elapsed);
        if (elapsed < leave_ns)
            return 1;
        if (elapsed >= horizon[k])
            return 0;
        return residual[k] * $exp(-(elapsed - settle_ns) * rate[k]);
    endfunction

    // Top-plate difference that the DAC adds
    // The reference levels are read when a plate starts to move.
    function automatic real dac(real now);
        real sum = settled_sum;
        real share;
        for (int k = 0; k < 9; k++)
            if (now - moved_at[k] < horizon[k]) begin
                share = remaining(k, now - moved_at[k]);
                sum -= change[k] * (share > 1 ? 1 : share);
            end
        return sum;
    endfunction

    // Follow the logic's plate controls through the path delay
    always @(up or dn) begin
        real now;
        real share;
        real reached;
        int drive;
        now = $realtime;
        for (int k = 0; k < 9; k++) begin
            drive = dn[k] ? 1 : (up[k] ? -1 : 0);
            if (drive != target[k]) begin
                share = now - moved_at[k] < horizon[k] ? remaining(k, now - moved_at[k]) : 0;
                reached = settled[k] - change[k] * (share > 1 ? 1 : share);
                settled_sum -= settled[k];
                settled[k] = (weight_p[k] * level_p(drive) - weight_n[k] * level_n(drive)) / 511.0;
                settled_sum += settled[k];
                change[k] = settled[k] - reached;
                target[k] = drive;
                moved_at[k] = now + path_ns;
            end
        end
    end

    // Ideal SAR code of a held difference
    function automatic logic [9:0] ideal_code(real difference);
        logic [9:0] code;
        real level = difference - offset;
        code[9] = level > 0;
        for (int k = 8; k >= 0; k--) begin
            if (code[k + 1])
                level -= weight_p[k] / 511.0 * (vcm - vrefn) + weight_n[k] / 511.0 * (vrefp - vcm);
            else
                level += weight_p[k] / 511.0 * (vrefp - vcm) + weight_n[k] / 511.0 * (vcm - vrefn);
            code[k] = level > 0;
        end
        return code;
    endfunction

    // Take the sample on the top plates, with kT/C noise on each side
    function automatic void take_sample();
        real kelvin = temperature + 273.15;
        held_p = vinp;
        held_n = vinn;
        if (!silent) begin
            held_p += $sqrt(BOLTZMANN * kelvin / capacitance_p) * gaussian();
            held_n += $sqrt(BOLTZMANN * kelvin / capacitance_n) * gaussian();
        end
        dac_at_sample = dac($realtime);
        expected = ideal_code(held_p - held_n);
    endfunction

    // Decision time for an input, ns from the clock edge
    // The latch regenerates with its time constant below the bench's half-LSB input, and
    // interpolates in log input up to the large-input decision above it.
    function automatic real decision_time(real input_volts);
        real size = input_volts < 0 ? -input_volts : input_volts;
        if (size >= fastest_input)
            return fastest_ns;
        if (size >= decision_input)
            return decision_ns - (decision_ns - fastest_ns) * $ln(size / decision_input) / $ln(fastest_input / decision_input);
        if (size < 1e-15)
            size = 1e-15;
        return decision_ns + regeneration_ns * $ln(decision_input / size);
    endfunction

    // One conversion: ring edges, decisions and the stop after D0
    // Each input is formed at the ring edge that compares it, from the plates as they will be
    // then, so the process wakes only for the two edges of ready.
    task automatic convert(int number, real start);
        real compare_at;
        real input_volts;
        real decide;
        real hold;
        compare_at = start + (spd ? start_fast_ns : start_slow_ns);
        for (int k = 9; k >= 0; k--) begin
            input_volts = held_p - held_n + dac(compare_at) - dac_at_sample - offset;
            if (!silent)
                input_volts += noise * gaussian();
            decide = decision_time(input_volts);
            if (compare_at + decide < $realtime)
                $fatal(1, "binas_model: the conversion process fell behind at %0t", $realtime);
            #(compare_at + decide - $realtime);
            if (number != conversion)
                return;
            outp = input_volts > 0;
            outn = !(input_volts > 0);
            ready = 1;

            // Hold the ring high for its own phase, or until the delayed ready when the decision
            // is late, then reset the comparator after the falling edge
            hold = (spd ? high_fast_ns : high_slow_ns) - decide;
            if (hold < (spd ? wait_fast_ns : wait_slow_ns))
                hold = spd ? wait_fast_ns : wait_slow_ns;
            #(hold + reset_ns);
            if (number != conversion)
                return;
            ready = 0;
            outp = 0;
            outn = 0;
            compare_at = $realtime - reset_ns + (spd ? period_fast_ns - high_fast_ns : period_slow_ns - high_slow_ns);
        end
    endtask

    // Sample when CLK falls, convert while CLK is low and EN high, abort on any other change
    int  started = 0;
    real started_at;

    always @(negedge clk)
        take_sample();

    always @(clk or en) begin
        conversion++;
        ready = 0;
        outp = 0;
        outn = 0;
        if (clk === 1'b0 && en === 1'b1) begin
            started = conversion;
            started_at = $realtime;
        end
    end

    initial begin
        int finished;
        finished = 0;
        forever begin
            while (started == finished)
                @(started);
            finished = started;
            convert(started, started_at);
        end
    end

endmodule
