// ---------------------------------------------------------------------------
// ctrl_reset_tb.sv   Controller outputs known after reset, RTL and gates
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_reset_tb;

    // Start 0 leaves every input unknown until reset, start 1 powers up with
    // every input low. The gate-level netlist (GATES) is the synthesised
    // controller with its module renamed to ctrl_gates.
    localparam int STARTS = 2;

    logic [STARTS-1:0] clkp;
    logic [STARTS-1:0] rstn;
    logic [STARTS-1:0] dec;
    logic [STARTS-1:0] force_fire;
    logic [STARTS-1:0] fire_rtl;
    logic [STARTS-1:0] fire_gates;

    int reset_unknowns = 0;
    int differences    = 0;
    int samples        = 0;

    // ---- Designs ----
    for (genvar start = 0; start < STARTS; start++) begin : g_start
        ctrl u_rtl (
            .clkp(clkp[start]), .rstn(rstn[start]), .dec(dec[start]),
            .force_fire(force_fire[start]), .fire(fire_rtl[start])
        );
`ifdef GATES
        ctrl_gates u_gates (
            .clkp(clkp[start]), .rstn(rstn[start]), .dec(dec[start]),
            .force_fire(force_fire[start]), .fire(fire_gates[start])
        );
`else
        assign fire_gates[start] = fire_rtl[start];
`endif
    end

    // ---- Checks ----
    task automatic check(input string where);
        samples++;
        for (int start = 0; start < STARTS; start++) begin
            if ($isunknown(fire_rtl[start])) begin
                reset_unknowns++;
                $display("UNKNOWN at %0.3f ns (%s, start %0d): RTL FIRE=%b", $realtime, where, start,
                         fire_rtl[start]);
            end
`ifdef GATES
            if ($isunknown(fire_gates[start])) begin
                reset_unknowns++;
                $display("UNKNOWN at %0.3f ns (%s, start %0d): gate FIRE=%b", $realtime, where, start,
                         fire_gates[start]);
            end
`endif
            if (!$isunknown({fire_rtl[start], fire_gates[start]}) && fire_rtl[start] !== fire_gates[start]) begin
                differences++;
                $display("DIFFERENT at %0.3f ns (%s, start %0d): RTL FIRE=%b, gate FIRE=%b", $realtime,
                         where, start, fire_rtl[start], fire_gates[start]);
            end
        end
    endtask

    // One CLKP pulse with DEC and FORCE set ahead of it, outputs read after
    // both CLKP edges
    task automatic pulse(input logic low, input logic forced);
        dec        = {STARTS{low}};
        force_fire = {STARTS{forced}};
        #5  clkp = '1;
        #1  check("CLKP high");
        #3.5 clkp = '0;
        #1  check("after CLKP fall");
        #14.5;
    endtask

    task automatic pattern;
        pulse(0, 0);
        pulse(1, 0);
        pulse(1, 0);
        pulse(1, 0);
        pulse(1, 0);
        pulse(0, 0);
        pulse(1, 1);
        pulse(0, 1);
        pulse(0, 0);
        pulse(1, 0);
        pulse(0, 1);
        pulse(1, 0);
        pulse(0, 0);
    endtask

    // ---- Sequence ----
    initial begin
        clkp       = 2'bx0;
        rstn       = 2'bx0;
        dec        = 2'bx0;
        force_fire = 2'bx0;

        // Reset with the inputs still unknown
        #5  rstn = '0;
        #1  check("reset, inputs unknown");
        #6  clkp = '0;
            dec = '0;
            force_fire = '0;
        #1  check("reset, inputs driven");

        // Release between pulses
        #7  rstn = '1;
        #0.001 check("at release");
        pattern();

        // Reset and release inside a CLKP pulse, DEC high
        dec = '1;
        #5  clkp = '1;
        #1  rstn = '0;
        #0.001 check("reset inside CLKP");
        #1  rstn = '1;
        #0.001 check("release inside CLKP");
        #2  clkp = '0;
        #1  check("fall after release");
        #15;
        pattern();

        // Reset held across pulses, released with FORCE high
        rstn = '0;
        pulse(1, 1);
        pulse(0, 0);
        force_fire = '1;
        #3  rstn = '1;
        #0.001 check("release with FORCE high");
        pattern();

`ifdef GATES
        $display("ctrl_reset_tb: %0d samples, %0d differences of RTL and gates", samples, differences);
`else
        $display("ctrl_reset_tb: %0d samples, RTL only, gate-level netlist not simulated", samples);
`endif
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
