// Timed real-number model of the converter around the unchanged sar_logic.
// While SAMPLE is high each top plate tracks its input through the switch and source resistance in 50 ps steps,
// and SAMPLE's fall holds it. Grounding bottom-plate groups then shares charge on each array, and at every rise of
// the comparator clock (CMP_EN and not CLK) a comparator sets DEC. Its offset and decision time belong to the
// decision's index in the conversion and to the previous DEC, and its noise to the top plates' common mode.
// Its kick moves the trip with the share of each array whose bottom plates are grounded, because the kick
// meets the drivers' pull-downs on one side and their weaker pull-ups to VREF on the other.
// The testbench calls read_parameters(path) at time 0, before the first SAMPLE rise.
//
// DAC steps settle instantly here, because the transistor bench leaves at most 0.03 LSB 3 ns after the MSB step.
// The ron curve comes from late in tracking with the gate boosted, so cycle 0 without boost is modelled as boosted.

`timescale 1ns / 1fs

module sar_adc_model (
    input  real        VINP,
    input  real        VINN,
    input  logic       CLK,
    input  logic       RST_N,
    output logic [7:0] DATA,
    output logic       DONE
);

    localparam real STEP_NS = 0.05;
    localparam int  MAX_POINTS = 64;
    localparam int  DECISIONS = 8;

    localparam int P = 0;
    localparam int N = 1;

    localparam int LOW  = 0;
    localparam int HIGH = 1;

    // curves: noise, ron, kick, then one decision time table for each previous DEC and decision
    localparam int NOISE    = 0;
    localparam int RON      = 1;
    localparam int KICK     = 2;
    localparam int DECISION = 3;
    localparam int CURVES   = DECISION + 2 * DECISIONS;

    // parameters of the corner
    real    vdd;
    real    vref;
    real    source_ohm;
    real    parasitic[2];
    real    group_c[2][7];
    real    total_c[2];
    real    array_c[2];
    real    offset[2][DECISIONS];
    integer seed;
    bit     loaded = 0;

    real table_x[CURVES][MAX_POINTS];
    real table_y[CURVES][MAX_POINTS];
    int  table_size[CURVES];

    // analog state
    real track_p = 0.6;
    real track_n = 0.6;
    real top_p = 0.6;
    real top_n = 0.6;
    real grounded_p = 0.0;
    real grounded_n = 0.0;
    real tau_p = 1.0;
    real tau_n = 1.0;
    real tau_vinp = -1.0;
    real tau_vinn = -1.0;
    real last_step = 0.0;
    real last_rise = 0.0;
    real previous_rise = 0.0;
    real overdrive;
    real decision_ns;
    int  decision_index = 0;

    logic DEC = 1'b0;
    logic SAMPLE;
    logic BOOST;
    logic CMP_EN;
    logic CLKC;
    logic [6:0] DACP;
    logic [6:0] DACN;

    sar_logic logic_core (
        .CLK    (CLK),
        .RST_N  (RST_N),
        .DEC    (DEC),
        .SAMPLE (SAMPLE),
        .BOOST  (BOOST),
        .CMP_EN (CMP_EN),
        .DACP   (DACP),
        .DACN   (DACN),
        .DATA   (DATA),
        .DONE   (DONE)
    );

    assign CLKC = CMP_EN & ~CLK;

    // parameter file
    // Icarus compares strings in a case statement wrongly, so keywords go through if chains.
    function automatic int history_of(string word);
        if (word == "offset_after_high" || word == "decision_after_high") return HIGH;
        if (word == "offset_after_low" || word == "decision_after_low") return LOW;
        return -1;
    endfunction

    function automatic string curve_name(int curve);
        if (curve == NOISE) return "noise";
        if (curve == RON) return "ron";
        if (curve == KICK) return "kick";
        return $sformatf("decision_after_%0s %0d", (curve - DECISION) / DECISIONS == HIGH ? "high" : "low",
                         (curve - DECISION) % DECISIONS + 1);
    endfunction

    task automatic set_scalar(input string path, input int line_number, input string word, inout real value,
                              inout bit seen, input real number);
        if (seen) $fatal(1, "%s:%0d: %s given twice", path, line_number, word);
        value = number;
        seen = 1;
    endtask

    function automatic int decision_of(input string path, input int line_number, input real number);
        int decision;
        decision = $rtoi(number);
        if (decision < 1 || decision > DECISIONS || number != decision)
            $fatal(1, "%s:%0d: no decision %g", path, line_number, number);
        return decision;
    endfunction

    task automatic read_parameters(input string path);
        integer file;
        integer count;
        integer line_number;
        integer side;
        integer group;
        integer curve;
        integer history;
        integer decision;
        string  line;
        string  word;
        string  extra;
        real    first;
        real    second;
        real    third;
        real    seed_value;
        bit     seen_vdd, seen_vref, seen_source, seen_seed;
        bit     seen_parasitic[2];
        bit     seen_group[2][7];
        bit     seen_offset[2][DECISIONS];

        seen_vdd = 0;
        seen_vref = 0;
        seen_source = 0;
        seen_seed = 0;
        for (side = 0; side < 2; side++) begin
            seen_parasitic[side] = 0;
            for (group = 0; group < 7; group++) seen_group[side][group] = 0;
        end
        for (history = LOW; history <= HIGH; history++)
            for (decision = 0; decision < DECISIONS; decision++) seen_offset[history][decision] = 0;
        for (curve = 0; curve < CURVES; curve++) table_size[curve] = 0;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open the parameter file %s", path);

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            word = "";
            count = $sscanf(line, "%s %f %f %f %s", word, first, second, third, extra);
            if (count <= 0 || word.len() == 0 || word.substr(0, 0) == "#") continue;

            history = history_of(word);
            curve = -1;
            if (word == "noise") curve = NOISE;
            if (word == "ron") curve = RON;
            if (word == "kick") curve = KICK;

            if (word == "group_p" || word == "group_n") begin
                if (count != 3) $fatal(1, "%s:%0d: %s needs a group and a capacitance", path, line_number, word);
                side = (word == "group_p") ? P : N;
                group = $rtoi(first);
                if (group < 0 || group > 6 || first != group)
                    $fatal(1, "%s:%0d: no group %g", path, line_number, first);
                if (seen_group[side][group]) $fatal(1, "%s:%0d: %s %0d given twice", path, line_number, word, group);
                group_c[side][group] = second;
                seen_group[side][group] = 1;
            end else if (history >= 0 && word.substr(0, 6) == "offset_") begin
                if (count != 3) $fatal(1, "%s:%0d: %s needs a decision and an offset", path, line_number, word);
                decision = decision_of(path, line_number, first);
                if (seen_offset[history][decision - 1])
                    $fatal(1, "%s:%0d: %s %0d given twice", path, line_number, word, decision);
                offset[history][decision - 1] = second;
                seen_offset[history][decision - 1] = 1;
            end else if (history >= 0) begin
                if (count != 4) $fatal(1, "%s:%0d: %s needs a decision, an overdrive and a time", path, line_number,
                                       word);
                decision = decision_of(path, line_number, first);
                if (second <= 0.0) $fatal(1, "%s:%0d: decision overdrive must be positive", path, line_number);
                add_point(path, line_number, DECISION + history * DECISIONS + decision - 1, $ln(second), third);
            end else if (curve >= 0) begin
                if (count != 3) $fatal(1, "%s:%0d: %s needs two numbers", path, line_number, word);
                add_point(path, line_number, curve, first, second);
            end else begin
                if (count != 2) $fatal(1, "%s:%0d: %s needs one number", path, line_number, word);
                if (word == "vdd") set_scalar(path, line_number, word, vdd, seen_vdd, first);
                else if (word == "vref") set_scalar(path, line_number, word, vref, seen_vref, first);
                else if (word == "source_ohm") set_scalar(path, line_number, word, source_ohm, seen_source, first);
                else if (word == "parasitic_p")
                    set_scalar(path, line_number, word, parasitic[P], seen_parasitic[P], first);
                else if (word == "parasitic_n")
                    set_scalar(path, line_number, word, parasitic[N], seen_parasitic[N], first);
                else if (word == "seed") set_scalar(path, line_number, word, seed_value, seen_seed, first);
                else $fatal(1, "%s:%0d: unknown keyword %s", path, line_number, word);
            end
        end
        $fclose(file);

        // completeness
        if (!seen_vdd) $fatal(1, "%s: no vdd", path);
        if (!seen_vref) $fatal(1, "%s: no vref", path);
        if (!seen_source) $fatal(1, "%s: no source_ohm", path);
        if (!seen_seed) $fatal(1, "%s: no seed", path);
        for (side = 0; side < 2; side++) begin
            if (!seen_parasitic[side]) $fatal(1, "%s: no parasitic_%s", path, side == P ? "p" : "n");
            for (group = 0; group < 7; group++)
                if (!seen_group[side][group]) $fatal(1, "%s: no group_%s %0d", path, side == P ? "p" : "n", group);
        end
        for (history = LOW; history <= HIGH; history++)
            for (decision = 0; decision < DECISIONS; decision++)
                if (!seen_offset[history][decision])
                    $fatal(1, "%s: no offset_after_%0s %0d", path, history == HIGH ? "high" : "low", decision + 1);
        for (curve = 0; curve < CURVES; curve++) begin
            if (table_size[curve] < 2) $fatal(1, "%s: fewer than two %s points", path, curve_name(curve));
            sort_table(path, curve);
        end

        for (side = 0; side < 2; side++) begin
            array_c[side] = 0.0;
            for (group = 0; group < 7; group++) array_c[side] += group_c[side][group];
            total_c[side] = parasitic[side] + array_c[side];
            if (array_c[side] <= 0.0 || total_c[side] <= 0.0) $fatal(1, "%s: no array capacitance", path);
        end

        seed = $rtoi(seed_value);
        loaded = 1;
        update_top();
    endtask

    task automatic add_point(input string path, input int line_number, input int curve, input real x, input real y);
        if (table_size[curve] == MAX_POINTS)
            $fatal(1, "%s:%0d: too many %s points", path, line_number, curve_name(curve));
        table_x[curve][table_size[curve]] = x;
        table_y[curve][table_size[curve]] = y;
        table_size[curve]++;
    endtask

    task automatic sort_table(input string path, input int curve);
        int  i, j;
        real x, y;
        for (i = 1; i < table_size[curve]; i++) begin
            x = table_x[curve][i];
            y = table_y[curve][i];
            for (j = i; j > 0 && table_x[curve][j - 1] > x; j--) begin
                table_x[curve][j] = table_x[curve][j - 1];
                table_y[curve][j] = table_y[curve][j - 1];
            end
            table_x[curve][j] = x;
            table_y[curve][j] = y;
        end
        for (i = 1; i < table_size[curve]; i++)
            if (table_x[curve][i] == table_x[curve][i - 1])
                $fatal(1, "%s: two %s points at the same abscissa", path, curve_name(curve));
    endtask

    // Linear interpolation that holds the end values, or below the first point extends the first segment.
    function real lookup(input int curve, input real x, input bit extend_low);
        int  i;
        int  high;
        int  middle;
        real slope;
        i = 0;
        high = table_size[curve] - 1;
        if (x <= table_x[curve][0]) begin
            if (!extend_low) return table_y[curve][0];
        end else if (x >= table_x[curve][high]) begin
            return table_y[curve][high];
        end else begin
            while (high - i > 1) begin
                middle = (i + high) / 2;
                if (x < table_x[curve][middle]) high = middle;
                else i = middle;
            end
        end
        slope = (table_y[curve][i + 1] - table_y[curve][i]) / (table_x[curve][i + 1] - table_x[curve][i]);
        return table_y[curve][i] + slope * (x - table_x[curve][i]);
    endfunction

    // charge sharing
    function real grounded_c(input int side, input logic [6:0] dac);
        real sum;
        sum = 0.0;
        for (int group = 0; group < 7; group++)
            if (dac[group] === 1'b1) sum += group_c[side][group];
        return sum;
    endfunction

    task update_top;
        top_p = track_p - vref * grounded_p / total_c[P];
        top_n = track_n - vref * grounded_n / total_c[N];
    endtask

    always @(DACP or DACN) begin
        if (loaded) begin
            grounded_p = grounded_c(P, DACP);
            grounded_n = grounded_c(N, DACN);
            update_top();
        end
    end

    // Tracking. The time constants are looked up again only when an input has moved.
    task track(input real dt_ns);
        if (VINP != tau_vinp) begin
            tau_p = (lookup(RON, VINP, 0) + source_ohm) * total_c[P];
            tau_vinp = VINP;
        end
        if (VINN != tau_vinn) begin
            tau_n = (lookup(RON, VINN, 0) + source_ohm) * total_c[N];
            tau_vinn = VINN;
        end
        track_p += (VINP - track_p) * (1.0 - $exp(-dt_ns * 1e-9 / tau_p));
        track_n += (VINN - track_n) * (1.0 - $exp(-dt_ns * 1e-9 / tau_n));
        last_step = $realtime;
        update_top();
    endtask

    always @(posedge SAMPLE) begin
        if (!loaded) $fatal(1, "SAMPLE rose before read_parameters");
        last_step = $realtime;
        while (SAMPLE === 1'b1) begin
            #(STEP_NS);
            if (SAMPLE === 1'b1) track(STEP_NS);
        end
    end

    // The last step is cut short at the hold edge, which seldom falls on the 50 ps grid.
    always @(negedge SAMPLE) begin
        if (loaded) track($realtime - last_step);
        decision_index = 0;
    end

    // comparator
    always @(posedge CLK) begin
        previous_rise = last_rise;
        last_rise = $realtime;
    end

    // The latch still holds the previous decision, which selects the offset and the time table. Only a decision
    // against it has a time, and one that is not done within the CLKC high time leaves DEC where it was.
    always @(posedge CLKC) begin : comparator
        real vcm;
        real low_phase_ns;
        int  history;
        if (!loaded) $fatal(1, "comparator clocked before read_parameters");
        decision_index++;
        if (decision_index > DECISIONS) $fatal(1, "decision %0d after the hold edge", decision_index);
        history = DEC ? HIGH : LOW;
        vcm = (top_p + top_n) / 2.0;
        overdrive = (top_p - top_n) - offset[history][decision_index - 1]
                    - lookup(KICK, vcm, 0) * (grounded_p / array_c[P] - grounded_n / array_c[N])
                    + lookup(NOISE, vcm, 0) * $dist_normal(seed, 0, 1000000) * 1e-6;
        if ((overdrive > 0.0) != DEC) begin
            if (overdrive == 0.0) decision_ns = 1e9;
            else decision_ns = lookup(DECISION + history * DECISIONS + decision_index - 1,
                                      $ln(overdrive < 0.0 ? -overdrive : overdrive), 1) * 1e9;
            if (decision_ns < 0.0) decision_ns = 0.0;
            low_phase_ns = 2.0 * last_rise - previous_rise - $realtime;
            if (decision_ns < low_phase_ns) begin
                #(decision_ns);
                DEC = overdrive > 0.0;
            end
        end
    end

endmodule
