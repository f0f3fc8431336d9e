// ============================================================================
// khulp_wake_tb.sv  sequencer waking the ladder model, self-checking
// ============================================================================
`timescale 1ns / 1ps

// Pulse widths and offsets are computed delays, never zero.
// verilator lint_off ZERODLY

module khulp_wake_tb;

    localparam int  CLOCK_ON  = 40;
    localparam int  RELEASE   = 48;
    localparam int  READY     = 400;
    localparam int  SYNC      = 2;
    localparam real PERIOD    = 500.0;          // ns
    localparam real HALF      = PERIOD / 2.0;
    localparam real LIMIT_NS  = 250.0e3;        // release to ready
    localparam real BAND      = 0.01;           // settling, of the final value
    localparam real VIN       = 0.8;            // V about vcm
    localparam real OTA_GAIN  = 2000.0;         // nominal capacitors are the model's defaults
    localparam int  MODEL_RUN = 4000;           // reference clocks after release
    localparam real WATCHDOG  = 30.0e6;         // ns

    logic clk   = 1'b0;
    logic pd    = 1'b0;
    logic rst_n = 1'b1;
    logic bias_en;
    logic int_rst;
    logic gclk;
    logic ready;

    real  vin = VIN;
    real  v1;
    real  v2;
    real  v3;

    int   failures = 0;
    int   unknowns = 0;
    bit   clk_run  = 1'b1;
    bit   checking = 1'b0;
    int   quiet    = 0;

    // ------------------------------------------------------------------------
    // Sequencer and the ladder it wakes
    // ------------------------------------------------------------------------
    khulp_seq #(
        .CLOCK_ON (CLOCK_ON),
        .RELEASE  (RELEASE),
        .READY    (READY)
    ) dut (
        .clk     (clk),
        .pd      (pd),
        .rst_n   (rst_n),
        .bias_en (bias_en),
        .int_rst (int_rst),
        .gclk    (gclk),
        .ready   (ready)
    );

    khulp_ladder #(.GAIN(OTA_GAIN)) ladder (
        .clk     (gclk),
        .int_rst (int_rst),
        .vin     (vin),
        .v1      (v1),
        .v2      (v2),
        .v3      (v3)
    );

    // ------------------------------------------------------------------------
    // Reference ladder on a free clock
    // ------------------------------------------------------------------------
    logic reference_clk = 1'b0;
    logic reference_rst = 1'b1;
    real  reference_v1;
    real  reference_v2;
    real  reference_v3;
    real  trace_v3 [MODEL_RUN];
    real  trace_ns [MODEL_RUN];
    real  final_v3;
    real  settle_ns;
    bit   model_done = 1'b0;

    khulp_ladder #(.GAIN(OTA_GAIN)) reference (
        .clk     (reference_clk),
        .int_rst (reference_rst),
        .vin     (vin),
        .v1      (reference_v1),
        .v2      (reference_v2),
        .v3      (reference_v3)
    );

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // The reset is released 1 ns after a rising edge, as the sequencer's
    // int_rst falls just after the edge that reaches count 48.
    initial begin : model_run
        real released;
        int  last_out;

        repeat (4) begin
            #(HALF) reference_clk = 1'b1;
            #(HALF) reference_clk = 1'b0;
        end
        #(HALF) reference_clk = 1'b1;
        released = $realtime;
        #1 reference_rst = 1'b0;
        #(HALF - 1.0);

        for (int k = 0; k < MODEL_RUN; k++) begin
            reference_clk = 1'b0;
            #1;
            trace_v3[k] = reference_v3;
            trace_ns[k] = $realtime - 1.0 - released;
            #(HALF - 1.0) reference_clk = 1'b1;
            #(HALF);
        end

        final_v3 = trace_v3[MODEL_RUN - 1];
        last_out = -1;
        for (int k = 0; k < MODEL_RUN; k++)
            if (magnitude(trace_v3[k] - final_v3) > BAND * magnitude(final_v3))
                last_out = k;
        settle_ns = trace_ns[last_out + 1];

        $display("model: final v3 %0.6f V, settled within 1%% %0.2f us after int_rst release",
                 final_v3, settle_ns / 1.0e3);
        if (magnitude(final_v3 - trace_v3[MODEL_RUN - 101]) > 1.0e-6) begin
            failures++;
            $display("FAIL model v3 still moving at the end of its run");
        end
        if (final_v3 > -0.7 || final_v3 < -0.9) begin
            failures++;
            $display("FAIL model v3 settles at %0.6f V for +%0.1f V in", final_v3, VIN);
        end
        model_done = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Clock, stoppable at either level
    // ------------------------------------------------------------------------
    initial forever begin
        #(HALF);
        if (clk_run) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Failures and unknowns
    // ------------------------------------------------------------------------
    task automatic fail(input string what);
        failures++;
        $display("FAIL %0.3f us: %s (count %0d, clk %b pd %b rst_n %b, bias_en %b int_rst %b gclk %b ready %b)",
                 $realtime / 1.0e3, what, quiet - SYNC, clk, pd, rst_n, bias_en, int_rst, gclk,
                 ready);
    endtask

    task automatic expect_down(input string where);
        if (bias_en !== 1'b0 || int_rst !== 1'b1 || gclk !== 1'b0 || ready !== 1'b0)
            fail({"not in power-down ", where});
    endtask

    task automatic expect_known(input string where);
        if ((^{bias_en, int_rst, gclk, ready}) === 1'bx) begin
            unknowns++;
            fail({"unknown output ", where});
        end
    endtask

    // Unknowns are counted from time 0, in reset, on every clock edge and
    // 1 ps after every output change.
    initial begin
        #0.001;
        expect_known("at time 0");
    end

    always @(clk) begin
        #0.001;
        expect_known("on a clock edge");
    end

    always @(bias_en or int_rst or gclk or ready) begin
        #0.001;
        expect_known("after an output change");
    end

    // ------------------------------------------------------------------------
    // Count table, every rising edge
    // ------------------------------------------------------------------------
    // quiet counts the edges seen with both requests released; count 0 is
    // the edge that leaves the synchroniser.
    always @(posedge pd or negedge rst_n) quiet = 0;

    always @(posedge clk) begin
        if (!pd && rst_n) quiet++;
        #1;
        if (checking) begin
            if (pd || !rst_n || quiet < SYNC) begin
                expect_down("while held");
            end else begin
                if (bias_en !== 1'b1)
                    fail("bias_en low after release");
                if (int_rst !== (quiet - SYNC < RELEASE))
                    fail("int_rst at the wrong count");
                if (ready !== (quiet - SYNC >= READY))
                    fail("ready at the wrong count");
                if (gclk !== (quiet - SYNC > CLOCK_ON))
                    fail("gclk at the wrong count");
            end
        end
    end

    always @(negedge clk) begin
        #1;
        if (checking && gclk !== 1'b0) fail("gclk high in the low phase");
    end

    // ------------------------------------------------------------------------
    // Wake timing against the release and the model
    // ------------------------------------------------------------------------
    real wake_release = 0.0;
    real wake_int_rst = 0.0;
    bit  wake_open    = 1'b0;
    bit  gclk_started = 1'b0;
    int  wakes        = 0;
    int  ready_wakes  = 0;
    int  awaited      = 0;

    always @(negedge pd or posedge rst_n)
        if (!pd && rst_n) begin
            wake_release = $realtime;
            wake_open    = 1'b1;
            gclk_started = 1'b0;
            wakes++;
        end

    always @(posedge pd or negedge rst_n) wake_open = 1'b0;

    // An event at count N comes on the (N + SYNC)th rising edge after the
    // release, so it lies in one period ending SYNC periods after count N.
    task automatic expect_at(input string what, input int count);
        real elapsed;
        real early;
        real late;

        elapsed = $realtime - wake_release;
        early   = (count + SYNC - 1) * PERIOD;
        late    = (count + SYNC) * PERIOD;
        if (elapsed <= early || elapsed > late)
            fail($sformatf("%s %0.3f us after the release, outside %0.1f to %0.1f us",
                           what, elapsed / 1.0e3, early / 1.0e3, late / 1.0e3));
    endtask

    always @(posedge bias_en)
        if (checking && wake_open) expect_at("bias_en rise", 0);

    always @(negedge int_rst)
        if (checking && wake_open) begin
            wake_int_rst = $realtime;
            expect_at("int_rst release", RELEASE);
        end

    always @(posedge ready)
        if (checking && wake_open) begin
            expect_at("ready rise", READY);
            if ($realtime - wake_release > LIMIT_NS)
                fail($sformatf("ready %0.3f us after the release",
                               ($realtime - wake_release) / 1.0e3));
            if ($realtime - wake_int_rst < settle_ns)
                fail("ready before the model settles within 1%");
            ready_wakes++;
            $display("wake %0d: ready %0.3f us after the release, %0.3f us after 1%% settling",
                     wakes, ($realtime - wake_release) / 1.0e3,
                     ($realtime - wake_int_rst - settle_ns) / 1.0e3);
        end

    // v3 moves only on falling gclk edges, so a look at every rising edge
    // sees each of its values.
    always @(posedge clk) begin
        #1;
        if (checking && model_done && ready === 1'b1 &&
            magnitude(v3 - final_v3) > BAND * magnitude(final_v3))
            fail($sformatf("ready high with v3 at %0.6f V, final %0.6f V", v3, final_v3));
    end

    // ------------------------------------------------------------------------
    // Gated clock pulses
    // ------------------------------------------------------------------------
    real clk_rise  = 0.0;
    real gclk_rise = 0.0;

    always @(posedge clk) clk_rise = $realtime;

    // A request on the same timestep as a clk edge can give a zero-width
    // gclk pulse in the event order, so a pulse is judged 100 ps after it
    // starts.
    always @(posedge gclk) begin
        gclk_rise = $realtime;
        #0.1;
        if (checking && gclk === 1'b1) begin
            if (clk !== 1'b1 || clk_rise != gclk_rise)
                fail("gclk pulse starts away from a clk rising edge");
            if (wake_open && !gclk_started)
                expect_at("first gclk pulse", CLOCK_ON + 1);
            gclk_started = 1'b1;
        end
    end

    // A request closes the gate at once, by design, so only a pulse cut with
    // both requests released counts as a glitch.
    always @(negedge gclk)
        if (checking && $realtime - gclk_rise < HALF - 0.001 && !pd && rst_n)
            fail($sformatf("gclk pulse of %0.3f ns", $realtime - gclk_rise));

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------
    function automatic int count_now();
        return (pd || !rst_n) ? -SYNC - 1 : quiet - SYNC;
    endfunction

    task automatic wait_count(input int count);
        if (count >= READY && count_now() < READY) awaited++;
        while (count_now() < count) @(posedge clk);
        #(HALF / 2.0);
    endtask

    task automatic pulse_pd(input int clocks);
        pd = 1'b1;
        #1;
        expect_down("on the pd edge");
        #(PERIOD * clocks - 1.0);
        pd = 1'b0;
    endtask

    task automatic restart_by_reset();
        #(HALF / 3.0);
        rst_n = 1'b0;
        #1;
        expect_down("on the rst_n edge");
        #(2.0 * PERIOD - 1.0);
        rst_n = 1'b1;
    endtask

    // clk stops on the edge that asserts the request, then runs again while
    // the request is still held.
    task automatic stop_on_edge(input bit high, input bit by_reset);
        if (high) @(posedge clk);
        else      @(negedge clk);
        clk_run = 1'b0;
        if (by_reset) rst_n = 1'b0;
        else          pd    = 1'b1;
        #1;
        expect_down(high ? "with clk stopped high" : "with clk stopped low");
        #(20.0 * PERIOD);
        expect_down("while clk is stopped");
        clk_run = 1'b1;
        #(3.3 * PERIOD);
        expect_down("while the request is held");
        if (by_reset) rst_n = 1'b1;
        else          pd    = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        static int points [4] = '{READY + 20, 10, 45, 300};

        // rst_n falls at time 0 as a nonblocking update, once every process
        // waits on its events, so the asynchronous clear sees an edge in both
        // simulators. Held low from its declaration, it gives no edge, and
        // Icarus keeps the flops unknown until the first clk edges.
        // verilator lint_off INITIALDLY
        rst_n   <= 1'b0;
        // verilator lint_on INITIALDLY
        checking = 1'b1;
        wait (model_done);
        #(3.3 * HALF);
        expect_down("in reset");
        rst_n = 1'b1;
        wait_count(READY + 20);

        // power-down entry with clk stopped
        stop_on_edge(1'b1, 1'b0);
        wait_count(READY + 20);
        stop_on_edge(1'b0, 1'b0);
        wait_count(CLOCK_ON + 4);
        stop_on_edge(1'b1, 1'b1);
        wait_count(RELEASE + 4);
        stop_on_edge(1'b0, 1'b1);
        wait_count(READY + 20);

        // pd pulses of 1 to 4 clocks, each followed by a whole wake
        for (int clocks = 1; clocks <= 4; clocks++)
            foreach (points[point]) begin
                if (count_now() >= points[point]) restart_by_reset();
                wait_count(points[point]);
                #(HALF * 0.37 * clocks);
                pulse_pd(clocks);
                wait_count(READY + 20);
            end

        // a pulse far shorter than a clock
        wait_count(READY + 20);
        restart_by_reset();
        wait_count(200);
        pd = 1'b1;
        #7;
        pd = 1'b0;
        wait_count(READY + 20);
        #(4.0 * PERIOD);

        if (ready_wakes != awaited) begin
            failures++;
            $display("FAIL %0d wakes reached ready, %0d awaited", ready_wakes, awaited);
        end
        finish();
    end

    initial begin
        #(WATCHDOG);
        fail("watchdog, the sequence did not finish");
        finish();
    end

    // ------------------------------------------------------------------------
    // Summary
    // ------------------------------------------------------------------------
    task automatic finish();
        $display("wakes %0d, %0d reached ready", wakes, ready_wakes);
`ifdef VERILATOR
        $display("note: Verilator is two-state, so unknown outputs are counted in Icarus only");
        $display("RESULT simulator=verilator failures=%0d unknowns=unchecked", failures);
`else
        $display("RESULT simulator=icarus failures=%0d unknowns=%0d", failures, unknowns);
`endif
        $finish;
    endtask

endmodule
