// ---------------------------------------------------------------------------
// ctrl_tb.sv   Controller against its decision rule in the model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_tb;

    // ---- Run settings ----
    // The model integrates at 1 ns in place of its own 0.1 ns to keep the
    // run near a minute. Its ticks then fall on whole nanoseconds, away from
    // the CLKP fall (4.5 ns after the edge), so RSTN never moves at a fall.
    parameter real T_STEP   = 1.0;
    parameter int  SEED     = 7411;
    parameter int  SETTLE   = 200;     // edges after a change before steady checks
    parameter int  RANDOM   = 30;      // random load holds a stretch
    parameter int  MAX_SHOW = 20;      // failures printed in full

    localparam real T_SAMPLE = 0.05;   // read after the CLKP fall, ns
    localparam real T_CHANGE = 12.5;   // stimulus moves this long after an edge, ns

    real  vin        = 3.3;
    real  iload      = 0.0;
    real  vref       = 0.96;
    logic clk        = 1'b0;
    logic force_fire = 1'b0;
    real  vout;
    real  qin;
    logic clkp, dec, fire, rstn, phi;

    cuyama_model #(.T_STEP(T_STEP)) dut (
        .vin(vin), .iload(iload), .vref(vref), .clk(clk), .force_fire(force_fire),
        .vout(vout), .qin(qin), .clkp(clkp), .dec(dec), .fire(fire), .rstn(rstn), .phi(phi)
    );

    always #25 clk = ~clk;

    // ---- Counters ----
    int failures      = 0;
    int edges_checked = 0;
    int mismatches    = 0;
    int unknowns      = 0;
    int double_fires  = 0;
    int steady_checks = 0;
    int trips         = 0;
    int releases      = 0;
    int seed          = SEED;

    // Rule branches taken, in order: reset, forced, high, fresh fire,
    // blocked by a fire in flight, second fire
    int branch [6] = '{0, 0, 0, 0, 0, 0};

    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_SHOW)
            $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // ---- Scoreboard state ----
    logic       in_flight     = 1'b1;   // FIRE picked up at this edge
    int         low_run       = 0;      // low samples in a row since reset, this one excluded
    logic       steady        = 1'b0;   // constant load of 0.1 to 1 mA, settled, no FORCE
    int         steady_run    = 0;      // falls in a row with steady and RSTN high
    logic       phi_last      = 1'b0;
    logic [3:0] low_history   = '0;     // DEC at this edge and the three before
    logic [1:0] fired_history = '0;     // fire applied at this edge and the one before

    // Reset clears the history at once and leaves a fire in flight.
    always @(negedge rstn) begin
        low_run   = 0;
        in_flight = 1'b1;
        if ($realtime > 0)
            trips++;
    end

    always @(posedge rstn) releases++;

    always @(posedge clkp) begin
        #(T_SAMPLE);
        in_flight = fire;
        if (rstn && $isunknown(fire)) begin
            unknowns++;
            fail($sformatf("FIRE is %b at the CLKP rise", fire));
        end
    end

    // ---- Check at every CLKP fall ----
    always @(negedge clkp) begin
        logic low, forced, released, expected, fired;
        int   path, prior_run;

        low      = dec;
        forced   = force_fire;
        released = rstn;
        #(T_SAMPLE);
        edges_checked++;

        // Reference rule
        if (!released) begin
            expected = 1'b1;
            path     = 0;
        end else if (forced) begin
            expected = 1'b1;
            path     = 1;
        end else if (!low) begin
            expected = 1'b0;
            path     = 2;
        end else if (!in_flight) begin
            expected = 1'b1;
            path     = 3;
        end else if (low_run < 2) begin
            expected = 1'b0;
            path     = 4;
        end else begin
            expected = 1'b1;
            path     = 5;
        end
        branch[path]++;
        prior_run = low_run;
        low_run   = (released && low === 1'b1) ? low_run + 1 : 0;

        if (released && $isunknown(fire)) begin
            unknowns++;
            fail($sformatf("FIRE is %b after DEC=%b FORCE=%b", fire, low, forced));
        end else if (fire !== expected) begin
            mismatches++;
            fail($sformatf("FIRE=%b, rule gives %b (DEC=%b FORCE=%b RSTN=%b in flight=%b low run=%0d)",
                           fire, expected, low, forced, released, in_flight, prior_run));
        end

        // Two fires on one crossing, from the fires the phase generator applied
        fired         = (phi !== phi_last);
        phi_last      = phi;
        low_history   = {low_history[2:0], low};
        fired_history = {fired_history[0], fired};
        steady_run    = (steady && released && !forced) ? steady_run + 1 : 0;
        if (steady_run >= 4) begin
            steady_checks++;
            if (fired_history == 2'b11 && low_history[3:2] == 2'b01) begin
                double_fires++;
                fail("second fire on one crossing: fires at two edges in a row after one low sample");
            end
        end
    end

    // ---- Stimulus ----
    // Every change is made mid-cycle, well away from both the edge and the
    // CLKP fall.
    task automatic hold(input int edges);
        repeat (edges) @(clk);
        #(T_CHANGE);
    endtask

    task automatic run(input real supply, input int load_ua, input logic forced, input int edges);
        vin        = supply;
        iload      = load_ua * 1e-6;
        force_fire = forced;
        steady     = 1'b0;
        if (!forced && load_ua >= 100 && load_ua <= 1000 && edges > SETTLE) begin
            hold(SETTLE);
            steady = 1'b1;
            hold(edges - SETTLE);
            steady = 1'b0;
        end else
            hold(edges);
    endtask

    task automatic random_loads(input real supply, input int holds);
        repeat (holds)
            run(supply, $dist_uniform(seed, 0, 2000), 1'b0, $dist_uniform(seed, 20, 3000));
    endtask

    task automatic force_toggles(input real supply, input int load_ua, input int toggles);
        repeat (toggles)
            run(supply, load_ua, ~force_fire, $dist_uniform(seed, 1, 40));
        force_fire = 1'b0;
    endtask

    // A large load pulls the output under the supervisor's trip, stays on for
    // a while, then drops back to 1 mA for the recovery.
    task automatic brownout(input int pulse_ua, input int extra);
        int waited, trips_before, releases_before;

        run(3.3, 1000, 1'b0, 1000);
        trips_before    = trips;
        releases_before = releases;
        iload = pulse_ua * 1e-6;
        waited = 0;
        while (rstn && waited < 400) begin
            hold(1);
            waited++;
        end
        hold(extra);
        run(3.3, 1000, 1'b0, 3000);
        if (trips == trips_before)
            fail($sformatf("a %0d uA pulse did not trip the supervisor", pulse_ua));
        else if (releases == releases_before || !rstn)
            fail("the converter did not recover from the brown-out");
    endtask

    // ---- Sequence ----
    int step_loads [8] = '{100, 1000, 100, 500, 1000, 300, 100, 700};

    initial begin
        // Start-up from 0 V
        run(3.3, 500, 1'b0, 2000);
        if (releases == 0)
            fail("the supervisor did not release during start-up");

        // Load steps, no load, FORCE
        foreach (step_loads[index])
            run(3.3, step_loads[index], 1'b0, 4000);
        run(3.3, 0, 1'b0, 4000);
        run(3.3, 2000, 1'b1, 3000);
        run(3.3, 2000, 1'b0, 2000);
        force_toggles(3.3, 500, 200);
        run(3.3, 0, 1'b1, 2000);
        run(3.3, 0, 1'b0, 2000);

        // Brown-outs, one just past the trip and one down to 0 V
        brownout(20000, 0);
        brownout(40000, 60);

        // Random loads across the input range
        random_loads(3.3, RANDOM);
        run(3.0, 100, 1'b0, 3000);
        run(3.0, 1000, 1'b0, 3000);
        random_loads(3.0, RANDOM / 3);
        force_toggles(3.0, 1000, 50);
        run(3.6, 100, 1'b0, 3000);
        run(3.6, 1000, 1'b0, 3000);
        random_loads(3.6, RANDOM / 3);
        force_toggles(3.6, 0, 50);
        random_loads(3.3, RANDOM);

        // Coverage of the rule and of the steady checks
        foreach (branch[index])
            if (branch[index] == 0)
                fail($sformatf("rule branch %0d was never taken", index));
        if (steady_checks == 0)
            fail("no edge was checked in steady regulation");

        $display("ctrl_tb: %0d mismatches, %0d unknown, %0d double fires, %0d steady edges",
                 mismatches, unknowns, double_fires, steady_checks);
        $display("ctrl_tb: branches reset %0d, forced %0d, high %0d, fresh %0d, blocked %0d, second %0d",
                 branch[0], branch[1], branch[2], branch[3], branch[4], branch[5]);
        $display("ctrl_tb: %0d supervisor trips, %0d releases, model time %0.1f us",
                 trips, releases, $realtime / 1000.0);
        $display("failures = %0d", failures);
        $display("edges_checked = %0d", edges_checked);
        $finish;
    end

endmodule
