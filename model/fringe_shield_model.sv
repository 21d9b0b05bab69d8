`timescale 1ns / 1ps

// the macro at its pins: the sequencer as synthesised, the core as real-valued cells
module fringe_shield_model (
    input  real         VDD,
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CS,
    input  logic        WE,
    input  logic        REF,
    input  logic [3:0]  A,
    input  logic [1:0]  BE,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT
);

    logic        go, rd, wr;
    logic [3:0]  ra;
    logic [1:0]  wm;
    logic [15:0] d;

    sequencer sequencer (
        .clk(CLK), .rst_n(RST_N), .cs(CS), .we(WE), .refresh(REF), .a(A), .be(BE), .din(DIN),
        .go, .rd, .wr, .ra, .wm, .d
    );

    fringe_shield_core core (
        .vdd(VDD), .go, .rd, .wr, .ra, .wm, .d, .dout(DOUT)
    );

endmodule


// the array, sense amplifiers and column i/o
module fringe_shield_core #(
    parameter int ROWS    = 16,
    parameter int COLUMNS = 16,
    parameter int LEVELS  = 16
) (
    input  real         vdd,
    input  logic        go,
    input  logic        rd,
    input  logic        wr,
    input  logic [3:0]  ra,
    input  logic [1:0]  wm,
    input  logic [15:0] d,
    output logic [15:0] dout
);

    // parameters, SI units, from the model bench's file
    real vdd_table, vblp, cb_cs;
    real vw1, vw0, sigma_vw1, sigma_vw0;
    real k_plate1, k_plate0, cc_cb;
    real mu_os, sigma_os, t_access;
    real dv_level[LEVELS], dv_value[LEVELS];
    real leak_level[LEVELS], leak_slope[LEVELS];
    int  dv_points, leak_points;

    // cells, by row and column
    real restored[ROWS][COLUMNS];
    real restored_at[ROWS][COLUMNS];
    real restored_vdd[ROWS][COLUMNS];
    logic stored_high[ROWS][COLUMNS];
    real row_restored_at[ROWS];

    // per-column latch offsets; spread only with a seed
    real offset[COLUMNS];
    int  seed;
    bit  seeded;
    bit  verbose;

    // last read, for benches
    real last_signal[COLUMNS];
    real last_ideal[COLUMNS];
    real last_level[COLUMNS];

    // parameter file

    function automatic void read_parameters(string path);
        int file, found;
        string line, name;
        real first, second;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "fringe_shield_model: cannot open the parameter file '%s'", path);
        dv_points = 0;
        leak_points = 0;
        while (!$feof(file)) begin
            found = $fgets(line, file);
            if (found == 0 || line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            found = $sscanf(line, "%s %f %f", name, first, second);
            if (found < 2)
                $fatal(1, "fringe_shield_model: unreadable line in '%s': %s", path, line);
            if (name == "vdd") vdd_table = first;
            else if (name == "vblp") vblp = first;
            else if (name == "cb_cs") cb_cs = first;
            else if (name == "vw1") vw1 = first;
            else if (name == "vw0") vw0 = first;
            else if (name == "sigma_vw1") sigma_vw1 = first;
            else if (name == "sigma_vw0") sigma_vw0 = first;
            else if (name == "k_plate1") k_plate1 = first;
            else if (name == "k_plate0") k_plate0 = first;
            else if (name == "cc_cb") cc_cb = first;
            else if (name == "mu_os") mu_os = first;
            else if (name == "sigma_os") sigma_os = first;
            else if (name == "t_access") t_access = first;
            else if (name == "dv") begin
                if (found != 3 || dv_points == LEVELS)
                    $fatal(1, "fringe_shield_model: bad dv line in '%s': %s", path, line);
                dv_level[dv_points] = first;
                dv_value[dv_points] = second;
                dv_points++;
            end
            else if (name == "leak") begin
                if (found != 3 || leak_points == LEVELS)
                    $fatal(1, "fringe_shield_model: bad leak line in '%s': %s", path, line);
                leak_level[leak_points] = first;
                leak_slope[leak_points] = second;
                leak_points++;
            end
            else
                $fatal(1, "fringe_shield_model: unknown parameter '%s' in '%s'", name, path);
        end
        $fclose(file);
        if (dv_points < 2 || leak_points < 2)
            $fatal(1, "fringe_shield_model: '%s' needs at least two dv and two leak lines", path);
        for (int index = 1; index < dv_points; index++)
            if (dv_level[index] <= dv_level[index - 1])
                $fatal(1, "fringe_shield_model: dv levels must ascend in '%s'", path);
        for (int index = 1; index < leak_points; index++)
            if (leak_level[index] <= leak_level[index - 1])
                $fatal(1, "fringe_shield_model: leak levels must ascend in '%s'", path);
        if (vw1 <= vblp || vw0 >= vblp || t_access <= 0.0)
            $fatal(1, "fringe_shield_model: '%s' needs vw0 < vblp < vw1 and t_access > 0", path);
    endfunction

    // tables, linear between points and flat beyond the ends

    function automatic real read_signal(input real level);
        if (level <= dv_level[0])
            return dv_value[0];
        for (int index = 1; index < dv_points; index++)
            if (level <= dv_level[index])
                return dv_value[index - 1] + (level - dv_level[index - 1])
                       / (dv_level[index] - dv_level[index - 1]) * (dv_value[index] - dv_value[index - 1]);
        return dv_value[dv_points - 1];
    endfunction

    function automatic real ideal_signal(input real level);
        return (level - vblp) / (1.0 + cb_cs);
    endfunction

    function automatic real leak_rate(input real level);
        if (level <= leak_level[0])
            return leak_slope[0];
        for (int index = 1; index < leak_points; index++)
            if (level <= leak_level[index])
                return leak_slope[index - 1] + (level - leak_level[index - 1])
                       / (leak_level[index] - leak_level[index - 1]) * (leak_slope[index] - leak_slope[index - 1]);
        return leak_slope[leak_points - 1];
    endfunction

    // leakage since the restore, in steps that move the level by at most 2 mV
    function automatic real leaked(input real level, input real seconds);
        real left, rate, step;
        left = seconds;
        while (left > 0.0) begin
            rate = leak_rate(level);
            if (rate == 0.0)
                break;
            step = 2.0e-3 / (rate < 0.0 ? -rate : rate);
            if (step > left)
                step = left;
            level += rate * step;
            left -= step;
        end
        return level;
    endfunction

    // stored level now: leakage, then the plate's lift since the restore
    function automatic real level_now(input int row, input int column);
        real level;
        level = leaked(restored[row][column], ($realtime - restored_at[row][column]) * 1.0e-9);
        return level + (stored_high[row][column] ? k_plate1 : k_plate0) * (vdd - restored_vdd[row][column]);
    endfunction

    // random draws

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real written(input logic high);
        if (!seeded)
            return high ? vw1 : vw0;
        return high ? vw1 + sigma_vw1 * normal() : vw0 + sigma_vw0 * normal();
    endfunction

    function automatic void draw_offsets();
        for (int column = 0; column < COLUMNS; column++)
            offset[column] = seeded ? mu_os + sigma_os * normal() : mu_os;
    endfunction

    // a new draw of the offsets and of later writes, for Monte Carlo benches
    function automatic void redraw(input int new_seed);
        seed = new_seed;
        seeded = 1;
        draw_offsets();
    endfunction

    // a level held in one cell as if restored now, for benches that read levels no write leaves
    function automatic void place(input int row, input int column, input real level);
        restored[row][column] = level;
        restored_at[row][column] = $realtime;
        restored_vdd[row][column] = vdd;
        stored_high[row][column] = level > vblp;
    endfunction

    function automatic void restore(input int row, input int column, input logic high);
        restored[row][column] = written(high);
        restored_at[row][column] = $realtime;
        restored_vdd[row][column] = vdd;
        stored_high[row][column] = high;
    endfunction

    // one row activated: sense every column, then write the enabled bytes and restore the rest

    function automatic logic [15:0] activate(input int row, input logic writing, input logic [1:0] mask,
                                              input logic [15:0] data);
        logic bottom;
        logic [15:0] bt;
        real swing[COLUMNS];
        real split;

        bottom = row >= ROWS / 2;

        // signal of each addressed line at the sensing instant
        for (int column = 0; column < COLUMNS; column++) begin
            last_level[column] = level_now(row, column);
            last_signal[column] = read_signal(last_level[column]);
            last_ideal[column] = ideal_signal(last_level[column]);
        end

        // the neighbours' lines move toward their own data as their latches set
        for (int column = 0; column < COLUMNS; column++)
            swing[column] = last_signal[column] > 0.0 ? vdd - vblp : -vblp;

        // bt - bb against the latch's offset; the bottom mat's cell sits on bb
        for (int column = 0; column < COLUMNS; column++) begin
            split = last_signal[column];
            if (column > 0)
                split += cc_cb * swing[column - 1];
            if (column < COLUMNS - 1)
                split += cc_cb * swing[column + 1];
            if (bottom)
                split = -split;
            bt[column] = split > offset[column];
        end

        if (verbose)
            for (int column = 0; column < COLUMNS; column++)
                $display("model: %0t row %0d column %0d stored %.4f V dv %.2f mV ideal %.2f mV bt %b",
                         $realtime, row, column, last_level[column], 1.0e3 * last_signal[column],
                         1.0e3 * last_ideal[column], bt[column]);

        // write drivers override the latch on enabled bytes
        if (writing) begin
            if (mask[0])
                bt[7:0] = data[7:0];
            if (mask[1])
                bt[15:8] = data[15:8];
        end

        for (int column = 0; column < COLUMNS; column++)
            restore(row, column, bottom ? !bt[column] : bt[column]);
        row_restored_at[row] = $realtime;
        return bt;
    endfunction

    // start-up: every cell holds a written 0, restored at time 0

    initial begin
        string path;
        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "fringe_shield_model: no +model_parameters=FILE");
        read_parameters(path);
        seeded = $value$plusargs("model_seed=%d", seed);
        verbose = $test$plusargs("model_verbose");
        draw_offsets();
        dout = '0;
        #0;
        for (int row = 0; row < ROWS; row++) begin
            for (int column = 0; column < COLUMNS; column++)
                restore(row, column, 1'b0);
            row_restored_at[row] = 0.0;
        end
    end

    // operations, one on each edge of go
    // The registers change together on the clock edge, so they are read a picosecond later,
    // once every non-blocking update has landed.

    logic go_seen;
    logic [15:0] sensed;

    always @(go) begin
        if ((go_seen === 1'b0 || go_seen === 1'b1) && (go === 1'b0 || go === 1'b1) && go !== go_seen) begin
            #0.001;
            if ((^{rd, wr, ra, wm}) === 1'bx || (wr && (^d) === 1'bx))
                $fatal(1, "fringe_shield_model: unknown command at %0t: %b %b %b %b %h", $realtime, rd, wr, ra, wm, d);
            sensed = activate(ra, wr, wm, d);
            if (rd)
                dout <= #(t_access * 1.0e9 - 0.001) sensed;
        end
        go_seen = go;
    end

endmodule
