// ---------------------------------------------------------------------------
// cuyama.sv   Real-number model of the converter
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Defaults are the block runs of the model bench at tt.
module cuyama_model #(
    parameter real CFLY    = 60.2e-12, // flying capacitance of one unit, F
    parameter real ROUT    = 71.0,     // one unit's charge loop, two switches, ohm
    parameter real LANDED  = 0.989,    // share of a fire landed at the next sample
    parameter real OFFSET  = 0.0,      // comparator trip at VFB less VREF, V
    parameter real COUT    = 5.35e-9,  // output capacitor, F
    parameter real QDRIVE  = 5.4e-12,  // VIN charge a fire beyond Q1/2, C
    parameter real IQ_VIN  = 4.5e-6,   // static draw from VIN, A
    parameter real IQ_VOUT = 9.4e-6,   // converter's own draw from VOUT, A
    parameter real V_ON    = 0.95,     // supervisor release, V
    parameter real V_HYST  = 0.03,     // supervisor hysteresis, V
    parameter real V_GUARD = 1.44,     // overvoltage guard on FIRE_HV, V
    parameter real T_HALF  = 25.0,     // half period of CLK, ns
    parameter real T_PULSE = 4.5,      // CLKP width, ns
    parameter real T_PICK  = 2.0,      // phase generator's sample of FIRE_HV, ns
    parameter real T_STEP  = 0.1,      // integration step, ns
    parameter real V_START = 0.0       // output at time zero, V
) (
    input  real  vin,
    input  real  iload,
    input  real  vref,
    input  logic clk,
    input  logic force_fire,
    output real  vout,
    output real  qin,
    output logic clkp,
    output logic dec,
    output logic fire,
    output logic rstn,
    output logic phi
);

    // ---- Derived constants ----
    // The units switch t_switch after the edge that applies a fire, so that
    // LANDED of the packet has reached the output by the next sample.
    localparam real TAU      = ROUT * CFLY * 1e9;
    localparam real T_LAND   = -TAU * $ln(1.0 - LANDED);
    localparam real T_SWITCH = (T_HALF > T_LAND) ? T_HALF - T_LAND : 0.0;

    real  v_a;            // unit A flying capacitor
    real  v_b;            // unit B flying capacitor
    logic series_a;       // unit A in series (VIN, C, VOUT)
    logic fire_hv;
    logic pick;
    real  i_a;
    real  i_b;
    real  decay;

    ctrl u_ctrl (
        .clkp       (clkp),
        .rstn       (rstn),
        .dec        (dec),
        .force_fire (force_fire),
        .fire       (fire)
    );

    initial begin
        vout     = V_START;
        v_a      = V_START;
        v_b      = 0.0;
        qin      = 0.0;
        phi      = 1'b0;
        series_a = 1'b0;
        clkp     = 1'b0;
        dec      = 1'b0;
        rstn     = 1'b0;
        decay    = $exp(-T_STEP / TAU);
    end

    // ---- Supervisor ----
    always @(vout) begin
        if (!rstn && vout > V_ON)
            rstn = 1'b1;
        else if (rstn && vout < V_ON - V_HYST)
            rstn = 1'b0;
    end

    // ---- Level shifter ----
    // The supervisor presets FIRE_HV to fire, and the guard holds it low
    // above V_GUARD, FORCE included.
    assign fire_hv = !rstn || (fire && vout < V_GUARD);

    // ---- Edge: strobe, comparator, phase generator ----
    // The comparator sees the output at the edge. FIRE_HV is picked up
    // T_PICK later, before the controller moves it at the end of CLKP.
    always @(clk) begin
        clkp = 1'b1;
        dec  = (0.8 * vout < vref + OFFSET);
        #(T_PICK) pick = fire_hv;
        if (pick) begin
            phi = ~phi;
            fork
                #(T_SWITCH - T_PICK) series_a = phi;
            join_none
            qin = qin + QDRIVE;
        end
        #(T_PULSE - T_PICK) clkp = 1'b0;
    end

    // ---- Charge transfer ----
    // A unit in series charges from VIN - VOUT through ROUT and delivers its
    // current to the output and draws it from VIN. A unit in parallel gives
    // its charge to the output through ROUT. Each approaches its target
    // exponentially over the step, with VOUT held across it.
    always #(T_STEP) begin
        real target_a, target_b, dq_a, dq_b;

        target_a = series_a ? vin - vout : vout;
        target_b = series_a ? vout : vin - vout;
        dq_a = CFLY * (target_a - v_a) * (1.0 - decay);
        dq_b = CFLY * (target_b - v_b) * (1.0 - decay);
        v_a = v_a + dq_a / CFLY;
        v_b = v_b + dq_b / CFLY;

        // Series units charge (dq > 0) and pass that charge on; parallel
        // units discharge (dq < 0) into the output.
        i_a = (series_a ? dq_a : -dq_a) / (T_STEP * 1e-9);
        i_b = (series_a ? -dq_b : dq_b) / (T_STEP * 1e-9);
        vout = vout + (i_a + i_b - iload - IQ_VOUT) * T_STEP * 1e-9 / COUT;
        qin = qin + ((series_a ? i_a : i_b) + IQ_VIN) * T_STEP * 1e-9;
        if (vout < 0.0)
            vout = 0.0;
    end

endmodule
