// ----------------------------------------------------------------------------
// logic_tb.sv  self-checking testbench of kelstack_ctrl
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

    localparam real        HALF_PERIOD  = 15.625;
    localparam int         SYNC_STAGES  = 2;
    localparam int         SETTLE       = 64;
    localparam logic [3:0] TRIM_RESET   = 4'd8;
    localparam int         RANDOM_STEPS = 60000;
    localparam int         REPORTED     = 20;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b1;
    logic       en      = 1'b1;
    logic       trim_we = 1'b0;
    logic [3:0] trim_d  = 4'd0;
    wire        pd;
    wire        ready;
    wire  [3:0] trim;

    kelstack_ctrl dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .trim_we (trim_we),
        .trim_d  (trim_d),
        .pd      (pd),
        .trim    (trim),
        .ready   (ready)
    );

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // The sequencer is modelled as the number of clk edges seen with rst_n
    // and en both high since either last fell. pd releases after the
    // synchroniser's edges and ready follows the settle count.

    int         edges       = 0;
    logic [3:0] model_trim  = 4'bx;
    bit         reset_seen  = 1'b0;

    int failures        = 0;
    int unknown_outputs = 0;
    int checks          = 0;
    int seed            = 20261222;

    function automatic logic expected_pd();
        return edges < SYNC_STAGES;
    endfunction

    function automatic logic expected_ready();
        return edges >= SYNC_STAGES + SETTLE;
    endfunction

    task automatic model_levels();
        if (!rst_n) begin
            model_trim = TRIM_RESET;
            reset_seen = 1'b1;
        end
        if (!rst_n || !en)
            edges = 0;
    endtask

    task automatic check(input string where);
        if (!reset_seen)
            return;
        checks++;
        // Reduction rather than $isunknown, which Icarus 13 gets wrong on a
        // concatenation.
        if ((^{pd, ready, trim}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORTED)
                $display("unknown output at %t (%s): pd %b ready %b trim %b",
                         $time, where, pd, ready, trim);
        end else if (pd !== expected_pd() || ready !== expected_ready() || trim !== model_trim) begin
            failures++;
            if (failures <= REPORTED)
                $display("mismatch at %t (%s): pd %b/%b ready %b/%b trim %0d/%0d (dut/model)",
                         $time, where, pd, expected_pd(), ready, expected_ready(), trim, model_trim);
        end
    endtask

    task automatic expect_outputs(input string where, input logic want_pd,
                                  input logic want_ready, input logic [3:0] want_trim);
        checks++;
        if (pd !== want_pd || ready !== want_ready || trim !== want_trim) begin
            failures++;
            if (failures <= REPORTED)
                $display("%s failed at %t: pd %b ready %b trim %0d, expected %b %b %0d",
                         where, $time, pd, ready, trim, want_pd, want_ready, want_trim);
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Inputs change only while clk is low and at least 1 ns from an edge.
    // Time spent between ticks is clk stopped low.

    task automatic tick();
        clk = 1'b1;
        if (rst_n && en && edges < 1000)
            edges++;
        #1 check("clk edge");
        #(HALF_PERIOD - 1.0) clk = 1'b0;
        #(HALF_PERIOD);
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

    // trim_d is set up 2 ns ahead of trim_we and held 2 ns after its rise
    task automatic write_trim(input logic [3:0] code);
        trim_d = code;
        #2 trim_we = 1'b1;
        if (rst_n)
            model_trim = code;
        #2 trim_d = ~code;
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

    // ------------------------------------------------------------------------
    // Directed cases
    // ------------------------------------------------------------------------

    int release_cycles;
    int ready_cycles;
    int ready_rises;
    int draw;
    logic ready_then;

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // reset from power-up with clk never started
        #10 set_rst_n(1'b0);
        expect_outputs("reset with clk stopped", 1'b1, 1'b0, TRIM_RESET);
        stop_clock(500);
        set_rst_n(1'b1);
        stop_clock(500);
        expect_outputs("reset released, clk stopped", 1'b1, 1'b0, TRIM_RESET);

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
        expect_outputs("en dropped, clk stopped", 1'b1, 1'b0, TRIM_RESET);
        stop_clock(2000);
        expect_outputs("en dropped, clk stopped 2 us", 1'b1, 1'b0, TRIM_RESET);

        // en dropped, one edge, clk stopped
        set_en(1'b1);
        run_to_ready(release_cycles, ready_cycles);
        set_en(1'b0);
        tick();
        stop_clock(2000);
        expect_outputs("en dropped, one edge, clk stopped", 1'b1, 1'b0, TRIM_RESET);

        // en dropped inside the synchroniser, clk stopped
        set_en(1'b1);
        tick();
        set_en(1'b0);
        stop_clock(1000);
        expect_outputs("en dropped in the synchroniser", 1'b1, 1'b0, TRIM_RESET);
        set_en(1'b1);
        stop_clock(1000);
        expect_outputs("en raised, clk stopped", 1'b1, 1'b0, TRIM_RESET);
        run_to_ready(release_cycles, ready_cycles);
        if (release_cycles != SYNC_STAGES || ready_cycles != SETTLE) begin
            failures++;
            $display("restart took %0d and %0d cycles", release_cycles, ready_cycles);
        end

        // trim write while ready, then reset with clk stopped
        write_trim(4'd5);
        expect_outputs("trim write while ready", 1'b0, 1'b1, 4'd5);
        stop_clock(100);
        set_rst_n(1'b0);
        expect_outputs("reset from ready, clk stopped", 1'b1, 1'b0, TRIM_RESET);
        stop_clock(1000);
        set_rst_n(1'b1);

        // every code written with en low and clk stopped
        set_en(1'b0);
        for (int code = 0; code < 16; code++) begin
            write_trim(code[3:0]);
            expect_outputs("trim write, en low, clk stopped", 1'b1, 1'b0, code[3:0]);
            stop_clock(300);
        end

        // a write under reset is ignored
        set_rst_n(1'b0);
        write_trim(4'd2);
        expect_outputs("trim write under reset", 1'b1, 1'b0, TRIM_RESET);
        set_rst_n(1'b1);

        // ------------------------------------------------------------------------
        // Seeded random sequences
        // ------------------------------------------------------------------------

        ready_rises = 0;
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            draw       = $dist_uniform(seed, 0, 9999);
            ready_then = ready;

            if (!rst_n) begin
                if (draw < 1500)
                    set_rst_n(1'b1);
                else
                    tick();
            end else if (draw < 80) begin
                set_en(!en);
            end else if (draw < 95) begin
                set_rst_n(1'b0);
            end else if (draw < 295) begin
                write_trim($dist_uniform(seed, 0, 15));
            end else if (draw < 345) begin
                stop_clock($dist_uniform(seed, 2, 3000));
            end else begin
                tick();
            end

            if (ready && !ready_then)
                ready_rises++;
        end
        $display("random steps %0d, ready rises %0d", RANDOM_STEPS, ready_rises);
        if (ready_rises == 0) begin
            failures++;
            $display("the random sequences never reached ready");
        end

        $display("logic_tb summary: failures %0d unknown_outputs %0d checks %0d",
                 failures, unknown_outputs, checks);
        $finish;
    end

endmodule
