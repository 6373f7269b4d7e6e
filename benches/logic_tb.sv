// ----------------------------------------------------------------------------
// logic_tb.sv  self-checking testbench of kelstack_ctrl
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

    localparam real        HALF_PERIOD  = 15.625;
    localparam int         SYNC_STAGES  = 2;
    localparam int         MODE_STAGES  = SYNC_STAGES + 1;
    localparam int         SETTLE       = 64;
    localparam logic [3:0] TRIM_RESET   = 4'd8;
    localparam int         RANDOM_STEPS = 60000;
    localparam int         REPORTED     = 20;

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b1;
    logic       en       = 1'b1;
    logic       mode     = 1'b1;
    logic       trim_we  = 1'b0;
    logic       trim_sel = 1'b1;
    logic [3:0] trim_d   = 4'd0;
    wire        pd;
    wire        high;
    wire        ready;
    wire  [3:0] trim;

    kelstack_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .mode     (mode),
        .trim_we  (trim_we),
        .trim_sel (trim_sel),
        .trim_d   (trim_d),
        .pd       (pd),
        .high     (high),
        .trim     (trim),
        .ready    (ready)
    );

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // The sequencer is modelled as the number of clk edges seen with rst_n
    // and en both high since either last fell. pd releases after the
    // synchroniser's edges and ready follows the settle count. high takes
    // mode on the third clk edge after it, and ready also waits for a full
    // count of edges since high last changed.

    int                     edges      = 0;
    int                     quiet      = 0;
    logic [MODE_STAGES-1:0] mode_line  = '1;
    logic [3:0]             model_high = 4'bx;
    logic [3:0]             model_low  = 4'bx;
    bit                     reset_seen = 1'b0;

    int failures        = 0;
    int unknown_outputs = 0;
    int checks          = 0;
    int seed            = 20261222;

    function automatic logic expected_pd();
        return edges < SYNC_STAGES;
    endfunction

    function automatic logic expected_ready();
        return edges >= SYNC_STAGES + SETTLE && quiet >= SETTLE;
    endfunction

    function automatic logic expected_high();
        return mode_line[MODE_STAGES-1];
    endfunction

    function automatic logic [3:0] expected_trim();
        return expected_high() ? model_high : model_low;
    endfunction

    task automatic model_levels();
        if (!rst_n) begin
            model_high = TRIM_RESET;
            model_low  = TRIM_RESET;
            mode_line  = '1;
            quiet      = 0;
            reset_seen = 1'b1;
        end
        if (!rst_n || !en)
            edges = 0;
    endtask

    task automatic model_edge();
        if (!rst_n)
            return;
        if (mode_line[MODE_STAGES-1] != mode_line[MODE_STAGES-2])
            quiet = 0;
        else if (quiet < 1000)
            quiet++;
        mode_line = {mode_line[MODE_STAGES-2:0], mode};
        if (en && edges < 1000)
            edges++;
    endtask

    task automatic check(input string where);
        if (!reset_seen)
            return;
        checks++;
        // Reduction rather than $isunknown, which Icarus 13 gets wrong on a
        // concatenation.
        if ((^{pd, high, ready, trim}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORTED)
                $display("unknown output at %t (%s): pd %b high %b ready %b trim %b",
                         $time, where, pd, high, ready, trim);
        end else if (pd !== expected_pd() || high !== expected_high()
                     || ready !== expected_ready() || trim !== expected_trim()) begin
            failures++;
            if (failures <= REPORTED)
                $display("mismatch at %t (%s): pd %b/%b high %b/%b ready %b/%b trim %0d/%0d (dut/model)",
                         $time, where, pd, expected_pd(), high, expected_high(),
                         ready, expected_ready(), trim, expected_trim());
        end
    endtask

    task automatic expect_outputs(input string where, input logic want_pd, input logic want_high,
                                  input logic want_ready, input logic [3:0] want_trim);
        checks++;
        if (pd !== want_pd || high !== want_high || ready !== want_ready || trim !== want_trim) begin
            failures++;
            if (failures <= REPORTED)
                $display("%s failed at %t: pd %b high %b ready %b trim %0d, expected %b %b %b %0d",
                         where, $time, pd, high, ready, trim, want_pd, want_high, want_ready,
                         want_trim);
        end
    endtask

    task automatic expect_cycles(input string where, input int got, input int want);
        checks++;
        if (got != want) begin
            failures++;
            if (failures <= REPORTED)
                $display("%s failed at %t: %0d cycles, expected %0d", where, $time, got, want);
        end
    endtask

    // ------------------------------------------------------------------------
    // Output change monitor
    // ------------------------------------------------------------------------
    // In zero-delay RTL a change of high or trim must share its time step
    // with a clk rise, a trim_we rise or rst_n low; any other change would be
    // a combinational path from an asynchronous input.

    realtime clk_rise     = -1.0;
    realtime trim_we_rise = -1.0;

    always @(posedge clk)
        clk_rise = $realtime;

    always @(posedge trim_we)
        trim_we_rise = $realtime;

    always @(high) begin
        if (reset_seen && rst_n) begin
            checks++;
            if ($realtime != clk_rise) begin
                failures++;
                if (failures <= REPORTED)
                    $display("high change away from clk failed at %t: high %b", $time, high);
            end
        end
    end

    always @(trim) begin
        if (reset_seen && rst_n) begin
            checks++;
            if ($realtime != clk_rise && $realtime != trim_we_rise) begin
                failures++;
                if (failures <= REPORTED)
                    $display("trim change away from clk and trim_we failed at %t: trim %0d",
                             $time, trim);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Inputs change only while clk is low and at least 1 ns from an edge.
    // Time spent between ticks is clk stopped low.

    task automatic tick();
        clk = 1'b1;
        model_edge();
        #1 check("clk edge");
        #(HALF_PERIOD - 1.0) clk = 1'b0;
        #(HALF_PERIOD);
    endtask

    task automatic ticks(input int count);
        for (int i = 0; i < count; i++)
            tick();
    endtask

    task automatic set_en(input logic value);
        en = value;
        model_levels();
        #1 check("en");
    endtask

    task automatic set_rst_n(input logic value);
        rst_n = value;
        model_levels();
        #1 check("rst_n");
    endtask

    task automatic set_mode(input logic value);
        mode = value;
        #1 check("mode");
    endtask

    // trim_d and trim_sel are set up 2 ns ahead of trim_we and held 2 ns
    // after its rise
    task automatic write_trim(input logic select, input logic [3:0] code);
        trim_sel = select;
        trim_d   = code;
        #2 trim_we = 1'b1;
        if (rst_n && select)
            model_high = code;
        else if (rst_n)
            model_low = code;
        #2 begin
            trim_sel = ~select;
            trim_d   = ~code;
        end
        #1 check("trim write");
        #5 trim_we = 1'b0;
        #1 check("trim_we fall");
    endtask

    task automatic stop_clock(input int ns);
        #(ns) check("clk stopped");
    endtask

    task automatic run_to_ready(output int release_cycles, output int ready_cycles);
        release_cycles = 0;
        ready_cycles   = 0;
        for (int i = 0; i < 10 && pd; i++) begin
            tick();
            release_cycles++;
        end
        for (int i = 0; i < 4 * SETTLE && !ready; i++) begin
            tick();
            ready_cycles++;
        end
    endtask

    // edges from a mode change to high, then from that edge to ready
    task automatic run_mode_change(input string where, input logic value, output int switch_cycles,
                                   output int ready_cycles);
        logic       high_then;
        logic       ready_then;
        logic [3:0] trim_then;

        high_then  = high;
        ready_then = ready;
        trim_then  = trim;
        set_mode(value);
        switch_cycles = 0;
        ready_cycles  = 0;
        for (int i = 0; i < 10 && high == high_then; i++) begin
            expect_outputs({where, ", before the switch"}, 1'b0, high_then, ready_then, trim_then);
            tick();
            switch_cycles++;
        end
        for (int i = 0; i < 4 * SETTLE && !ready; i++) begin
            expect_outputs({where, ", during the count"}, 1'b0, value, 1'b0,
                           value ? model_high : model_low);
            tick();
            ready_cycles++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Directed cases
    // ------------------------------------------------------------------------

    int   release_cycles;
    int   ready_cycles;
    int   switch_cycles;
    int   ready_rises;
    int   draw;
    logic ready_then;

    int mode_in_reset;
    int mode_in_powerdown;
    int mode_in_synchroniser;
    int mode_in_flight;
    int mode_in_count;
    int mode_in_ready;

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // reset from power-up with clk never started
        #10 set_rst_n(1'b0);
        expect_outputs("reset with clk stopped", 1'b1, 1'b1, 1'b0, TRIM_RESET);
        stop_clock(500);
        set_rst_n(1'b1);
        stop_clock(500);
        expect_outputs("reset released, clk stopped", 1'b1, 1'b1, 1'b0, TRIM_RESET);

        // start-up sequence
        run_to_ready(release_cycles, ready_cycles);
        if (release_cycles != SYNC_STAGES || ready_cycles != SETTLE) begin
            failures++;
            $display("start-up took %0d and %0d cycles, expected %0d and %0d",
                     release_cycles, ready_cycles, SYNC_STAGES, SETTLE);
        end
        $display("release_cycles = %0d", release_cycles);
        $display("ready_cycles = %0d", ready_cycles);

        // en dropped with no edge after it, clk stopped
        set_en(1'b0);
        expect_outputs("en dropped, clk stopped", 1'b1, 1'b1, 1'b0, TRIM_RESET);
        stop_clock(2000);
        expect_outputs("en dropped, clk stopped 2 us", 1'b1, 1'b1, 1'b0, TRIM_RESET);

        // en dropped, one edge, clk stopped
        set_en(1'b1);
        run_to_ready(release_cycles, ready_cycles);
        set_en(1'b0);
        tick();
        stop_clock(2000);
        expect_outputs("en dropped, one edge, clk stopped", 1'b1, 1'b1, 1'b0, TRIM_RESET);

        // en dropped inside the synchroniser, clk stopped
        set_en(1'b1);
        tick();
        set_en(1'b0);
        stop_clock(1000);
        expect_outputs("en dropped in the synchroniser", 1'b1, 1'b1, 1'b0, TRIM_RESET);
        set_en(1'b1);
        stop_clock(1000);
        expect_outputs("en raised, clk stopped", 1'b1, 1'b1, 1'b0, TRIM_RESET);
        run_to_ready(release_cycles, ready_cycles);
        if (release_cycles != SYNC_STAGES || ready_cycles != SETTLE) begin
            failures++;
            $display("restart took %0d and %0d cycles", release_cycles, ready_cycles);
        end

        // trim write while ready, then reset with clk stopped
        write_trim(1'b1, 4'd5);
        expect_outputs("trim write while ready", 1'b0, 1'b1, 1'b1, 4'd5);
        write_trim(1'b0, 4'd9);
        expect_outputs("inactive trim write while ready", 1'b0, 1'b1, 1'b1, 4'd5);
        stop_clock(100);
        set_rst_n(1'b0);
        expect_outputs("reset from ready, clk stopped", 1'b1, 1'b1, 1'b0, TRIM_RESET);
        stop_clock(1000);
        set_rst_n(1'b1);

        // every code written to both registers with en low and clk stopped
        set_en(1'b0);
        for (int code = 0; code < 16; code++) begin
            write_trim(1'b1, code[3:0]);
            expect_outputs("trim write, en low, clk stopped", 1'b1, 1'b1, 1'b0, code[3:0]);
            write_trim(1'b0, ~code[3:0]);
            expect_outputs("low trim write, en low, clk stopped", 1'b1, 1'b1, 1'b0, code[3:0]);
            stop_clock(300);
        end

        // a write under reset is ignored
        set_rst_n(1'b0);
        write_trim(1'b1, 4'd2);
        expect_outputs("trim write under reset", 1'b1, 1'b1, 1'b0, TRIM_RESET);
        write_trim(1'b0, 4'd3);
        expect_outputs("low trim write under reset", 1'b1, 1'b1, 1'b0, TRIM_RESET);
        set_rst_n(1'b1);

        // ------------------------------------------------------------------------
        // Directed mode cases
        // ------------------------------------------------------------------------

        write_trim(1'b1, 4'd11);
        write_trim(1'b0, 4'd3);

        // mode changed in power-down: held with clk stopped, taken on the third edge
        set_mode(1'b0);
        stop_clock(1000);
        expect_outputs("mode low, clk stopped", 1'b1, 1'b1, 1'b0, 4'd11);
        ticks(MODE_STAGES - 1);
        expect_outputs("mode low, in the synchroniser", 1'b1, 1'b1, 1'b0, 4'd11);
        tick();
        expect_outputs("mode low in power-down", 1'b1, 1'b0, 1'b0, 4'd3);

        // power-up in the low setting
        set_en(1'b1);
        run_to_ready(release_cycles, ready_cycles);
        expect_cycles("power-up in the low setting", ready_cycles, SETTLE);
        expect_outputs("ready in the low setting", 1'b0, 1'b0, 1'b1, 4'd3);

        // mode change while ready
        run_mode_change("mode high while ready", 1'b1, switch_cycles, ready_cycles);
        expect_cycles("mode high while ready, switch", switch_cycles, MODE_STAGES);
        expect_cycles("mode high while ready, count", ready_cycles, SETTLE);
        expect_outputs("ready again in the high setting", 1'b0, 1'b1, 1'b1, 4'd11);
        $display("mode_switch_cycles = %0d", switch_cycles);
        $display("mode_ready_cycles = %0d", ready_cycles);

        // mode change during the count, 20 edges into it
        set_mode(1'b0);
        ticks(MODE_STAGES);
        expect_outputs("mode low while ready", 1'b0, 1'b0, 1'b0, 4'd3);
        ticks(20);
        run_mode_change("mode high during the count", 1'b1, switch_cycles, ready_cycles);
        expect_cycles("mode high during the count, switch", switch_cycles, MODE_STAGES);
        expect_cycles("mode high during the count, count", ready_cycles, SETTLE);

        // mode change landing on the edge that would end the count
        set_mode(1'b0);
        ticks(MODE_STAGES);
        ticks(SETTLE - MODE_STAGES);
        expect_outputs("mode low, count nearly done", 1'b0, 1'b0, 1'b0, 4'd3);
        run_mode_change("mode high at the end of the count", 1'b1, switch_cycles, ready_cycles);
        expect_cycles("mode high at the end of the count, switch", switch_cycles, MODE_STAGES);
        expect_cycles("mode high at the end of the count, count", ready_cycles, SETTLE);

        // a mode pulse the synchroniser misses leaves high and the count alone
        set_mode(1'b0);
        stop_clock(20);
        set_mode(1'b1);
        ticks(2 * MODE_STAGES);
        expect_outputs("missed mode pulse", 1'b0, 1'b1, 1'b1, 4'd11);

        // mode changed with clk stopped before en: high lands one edge after
        // the release and the count restarts there
        set_en(1'b0);
        set_mode(1'b0);
        stop_clock(1000);
        set_en(1'b1);
        run_to_ready(release_cycles, ready_cycles);
        expect_cycles("mode changed with clk stopped, release", release_cycles, SYNC_STAGES);
        expect_cycles("mode changed with clk stopped, count", ready_cycles, SETTLE + 1);
        expect_outputs("ready after a stopped-clock mode change", 1'b0, 1'b0, 1'b1, 4'd3);

        // mode changed in the en synchroniser
        set_en(1'b0);
        ticks(MODE_STAGES);
        set_en(1'b1);
        tick();
        set_mode(1'b1);
        run_to_ready(release_cycles, ready_cycles);
        expect_cycles("mode changed in the en synchroniser, release", release_cycles, 1);
        expect_cycles("mode changed in the en synchroniser, count", ready_cycles,
                      MODE_STAGES + SETTLE - 1);

        // ------------------------------------------------------------------------
        // Seeded random sequences
        // ------------------------------------------------------------------------
        // mode changes more often while en waits in its synchroniser, which
        // lasts only two edges.

        ready_rises          = 0;
        mode_in_reset        = 0;
        mode_in_powerdown    = 0;
        mode_in_synchroniser = 0;
        mode_in_flight       = 0;
        mode_in_count        = 0;
        mode_in_ready        = 0;
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            draw       = $dist_uniform(seed, 0, 9999);
            ready_then = ready;

            if (!rst_n) begin
                if (draw < 1500) begin
                    set_rst_n(1'b1);
                end else if (draw < 2000) begin
                    mode_in_reset++;
                    set_mode(!mode);
                end else begin
                    tick();
                end
            end else if (draw < 80) begin
                set_en(!en);
            end else if (draw < 95) begin
                set_rst_n(1'b0);
            end else if (draw < 295) begin
                write_trim($dist_uniform(seed, 0, 1), $dist_uniform(seed, 0, 15));
            end else if (draw < 345) begin
                stop_clock($dist_uniform(seed, 2, 3000));
            end else if (draw < 425 || (en && pd && draw < 1400)) begin
                if ({mode_line, mode} != '0 && {mode_line, mode} != '1)
                    mode_in_flight++;
                else if (!en)
                    mode_in_powerdown++;
                else if (pd)
                    mode_in_synchroniser++;
                else if (!ready)
                    mode_in_count++;
                else
                    mode_in_ready++;
                set_mode(!mode);
            end else begin
                tick();
            end

            if (ready && !ready_then)
                ready_rises++;
        end
        $display("random steps %0d, ready rises %0d", RANDOM_STEPS, ready_rises);
        $display({"random mode changes: reset %0d, power-down %0d, en synchroniser %0d, ",
                  "in flight %0d, count %0d, ready %0d"},
                 mode_in_reset, mode_in_powerdown, mode_in_synchroniser, mode_in_flight,
                 mode_in_count, mode_in_ready);
        if (ready_rises == 0) begin
            failures++;
            $display("the random sequences never reached ready");
        end
        if (mode_in_reset == 0 || mode_in_powerdown == 0 || mode_in_synchroniser == 0
            || mode_in_flight == 0 || mode_in_count == 0 || mode_in_ready == 0) begin
            failures++;
            $display("the random sequences missed a point of the sequence for mode changes");
        end

        $display("logic_tb summary: failures %0d unknown_outputs %0d checks %0d",
                 failures, unknown_outputs, checks);
        $finish;
    end

endmodule
