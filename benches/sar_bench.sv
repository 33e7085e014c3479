// Self-checking testbench of the search logic against a model of its loop.

`timescale 1ns / 1ps

// Replica pair and comparator in DAC code units. cmp is high while the code
// under trial gives less current than the replica's target.
module sar_loop_model #(
    parameter int SEED = 29
) (
    input  logic       clk,
    input  logic       cal_en,
    input  logic [5:0] code,
    input  real        target,     // LSB units
    output logic       cmp
);

    integer seed = SEED;
    wire    comparator_clock = ~clk & cal_en;

    // Power up at the opposite of the first decision (code 32 against the
    // first target), so a search that reads cmp too early gains nothing.
    initial cmp = 1'b1;

    // The comparator's clock is high while clk is low and cal_en is high, so
    // the model decides on the code and target it sees at the falling edge of
    // clk. The decision settles 1 to 30 ns later and is held until the next
    // one, and the search takes it at the rising edge half a period on.
    always @(posedge comparator_clock)
        cmp <= #(1 + {$random(seed)} % 30) $isunknown(code) ? 1'bx : real'(code) < target;

endmodule

module sar_bench;

    localparam realtime    HALF_PERIOD   = 50.0;          // 10 MHz
    localparam logic [5:0] START_CODE    = 6'b100000;
    localparam int         DONE_EDGE     = 8;             // 2 synchroniser + 6 decisions
    localparam int         FROZEN_CYCLES = 8;
    localparam realtime    CMP_TOGGLE    = 37.0;
    localparam int         STOP_TOGGLES  = 2700;          // about 100 us with the clock stopped
    localparam realtime    TIME_LIMIT    = 5_000_000.0;

    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       rst_n;
    logic       force_cmp = 1'b0;
    logic       cmp_forced = 1'b0;
    real        target = 0.5;
    wire        cmp_loop;
    wire        cmp = force_cmp ? cmp_forced : cmp_loop;
    wire  [5:0] code;
    wire        done;
    wire        cal_en;

    int     failures = 0;
    int     target_code = 0;
    real    target_offsets [3] = '{0.05, 0.5, 0.95};
    int     edges = 0;               // rising edges since reset release
    integer seed = 17;
    logic   armed = 1'b0;

    // DEVICE AND LOOP
    sar_search dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .code   (code),
        .done   (done),
        .cal_en (cal_en)
    );

    sar_loop_model loop (
        .clk    (clk),
        .cal_en (cal_en),
        .code   (code),
        .target (target),
        .cmp    (cmp_loop)
    );

    // CLOCK
    // The generator keeps its 50 ns grid while the clock is stopped, so every
    // reset edge placed between two grid points stays clear of the clock.
    always begin
        #(HALF_PERIOD);
        if (clock_running)
            clk = ~clk;
    end

    // REPORTING
    task automatic fail(input string check, input string detail);
        failures++;
        $display("FAIL %s, target %0.2f, %0t: %s", check, target, $realtime, detail);
    endtask

    // Each output is tested on its own because Icarus (12 and 13) returns 1
    // from $isunknown of any concatenation, known or not.
    task automatic check_known(input string where);
        if ($isunknown(code) || $isunknown(done) || $isunknown(cal_en))
            fail("unknown_output", $sformatf("%s, code %b done %b cal_en %b", where, code, done, cal_en));
    endtask

    // UNKNOWN OUTPUTS
    always @(posedge clk)
        check_known("rising edge");

    always @(negedge clk)
        check_known("falling edge");

    always @(negedge rst_n)
        if (armed)
            check_known("reset assertion");

    always @(code, done, cal_en)
        if (armed)
            check_known("output change");

    // EXPECTED STATE
    // The search truncates: it ends on the largest code whose current is below
    // the target. Every target lies a fraction of an LSB above code T, so the
    // search must end on exactly T. After d decisions the top d bits are those
    // of T and the next bit is under trial.
    function automatic logic [5:0] expected_code(input int final_code, input int rising_edges);
        int decisions;
        decisions = rising_edges - 2;
        if (decisions <= 0)
            return START_CODE;
        if (decisions >= 6)
            return final_code[5:0];
        return (final_code[5:0] & ~(6'b111111 >> decisions)) | (START_CODE >> decisions);
    endfunction

    function automatic int random_code;
        return {$random(seed)} % 64;
    endfunction

    // CHECKS
    task automatic check_search;
        logic [5:0] want_code;
        logic       want_done;
        want_code = expected_code(target_code, edges);
        want_done = edges >= DONE_EDGE;
        if (code !== want_code)
            fail(want_done ? "final_code" : "trial_code",
                 $sformatf("edge %0d, code %0d, expected %0d", edges, code, want_code));
        if (done !== want_done)
            fail(want_done ? "done_late" : "done_early", $sformatf("edge %0d, done %b", edges, done));
        if (cal_en !== !want_done)
            fail("cal_en", $sformatf("edge %0d, cal_en %b with done %b", edges, cal_en, done));
    endtask

    task automatic check_held(input string check, input string where);
        if (code !== target_code[5:0] || done !== 1'b1 || cal_en !== 1'b0)
            fail(check, $sformatf("%s, code %0d done %b cal_en %b", where, code, done, cal_en));
    endtask

    task automatic check_start(input string check);
        if (code !== START_CODE || done !== 1'b0 || cal_en !== 1'b1)
            fail(check, $sformatf("code %b done %b cal_en %b", code, done, cal_en));
    endtask

    // STIMULUS
    task automatic between_edges;
        @(clk);
        #(5 + {$random(seed)} % 41);
    endtask

    task automatic release_reset(input int final_code, input real offset = 0.5);
        target_code = final_code;
        target = final_code + offset;
        between_edges();
        rst_n = 1'b1;
        edges = 0;
    endtask

    task automatic assert_reset;
        between_edges();
        rst_n = 1'b0;
        #1;
        check_start("reset");
        repeat (2) begin
            @(posedge clk);
            #1;
            check_start("reset_held");
        end
    endtask

    task automatic run_to_edge(input int last_edge);
        while (edges < last_edge) begin
            @(posedge clk);
            edges++;
            #1;
            check_search();
        end
    endtask

    task automatic hold_with_cmp_toggling(input int cycles);
        force_cmp = 1'b1;
        repeat (cycles) begin
            @(negedge clk);
            cmp_forced = ~cmp_forced;
            #1;
            check_held("frozen", "after falling edge");
            @(posedge clk);
            edges++;
            #1;
            check_held("frozen", $sformatf("edge %0d", edges));
        end
        force_cmp = 1'b0;
    endtask

    task automatic stop_clock(input logic level);
        logic [7:0] held;
        logic       moved;
        if (level == 1'b0)
            @(negedge clk);
        clock_running = 1'b0;
        held = {code, done, cal_en};
        moved = 1'b0;

        force_cmp = 1'b1;
        repeat (STOP_TOGGLES) begin
            #(CMP_TOGGLE);
            cmp_forced = ~cmp_forced;
            #1;
            if ({code, done, cal_en} !== held)
                moved = 1'b1;
        end
        force_cmp = 1'b0;
        if (moved)
            fail("stopped_clock", $sformatf("clock held %b after edge %0d, outputs moved", level, edges));

        #(CMP_TOGGLE);
        clock_running = 1'b1;
    endtask

    // SEQUENCE
    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Reset is applied with a nonblocking assignment, so every flop is
        // already waiting for its edge at time zero. The check follows 1 ps
        // later, well before the first clock edge.
        rst_n <= 1'b0;
        #0.001;
        check_known("time zero");
        check_start("time_zero");
        armed = 1'b1;
        repeat (2) @(posedge clk);

        // every target code
        for (int code_index = 0; code_index < 64; code_index++)
            foreach (target_offsets[offset_index]) begin
                release_reset(code_index, target_offsets[offset_index]);
                run_to_edge(DONE_EDGE);
                hold_with_cmp_toggling(FROZEN_CYCLES);
                assert_reset();
            end

        // reset during a search
        for (int abort_edge = 1; abort_edge <= DONE_EDGE + 1; abort_edge++) begin
            release_reset(random_code());
            run_to_edge(abort_edge);
            assert_reset();
            release_reset(random_code());
            run_to_edge(DONE_EDGE);
            hold_with_cmp_toggling(2);
            assert_reset();
        end

        // stopped clock
        for (int stop_edge = 1; stop_edge < DONE_EDGE; stop_edge++)
            for (int level = 0; level < 2; level++) begin
                release_reset(random_code());
                run_to_edge(stop_edge);
                stop_clock(level[0]);
                run_to_edge(DONE_EDGE);
                hold_with_cmp_toggling(2);
                assert_reset();
            end

        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    // A hang ends here without the failures line, and $fatal makes vvp exit
    // non-zero.
    initial begin
        #(TIME_LIMIT);
        $display("sar_bench: no result after %0t of simulated time", $realtime);
        $fatal(1, "simulated-time limit reached");
    end

endmodule
