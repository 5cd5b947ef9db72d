// ---------------------------------------------------------------------------
// model_draw.sv   One Monte Carlo draw of the model under load steps
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_draw #(
    parameter int  INDEX   = 0,
    parameter real CFLY    = 60.2e-12,
    parameter real ROUT    = 71.0,
    parameter real LANDED  = 0.989,
    parameter real OFFSET  = 0.0,
    parameter real COUT    = 5.35e-9,
    parameter real QDRIVE  = 5.4e-12,
    parameter real IQ_VIN  = 4.5e-6,
    parameter real IQ_VOUT = 9.4e-6,
    parameter real VIN     = 3.0,
    parameter real I_LOW   = 0.1e-3,
    parameter real I_HIGH  = 1e-3,
    parameter real T_SETTLE = 1000.0,   // ns
    parameter real T_HOLD   = 1000.0,   // ns at each load
    parameter int  STEPS    = 4,
    parameter real T_STEP   = 0.5       // ns
) (
    input logic clk
);

    real  vin = VIN;
    real  iload = I_LOW;
    real  vref = 0.96;
    real  vout, qin;
    real  vmin, vmax;
    logic force_fire = 1'b0;
    logic clkp, dec, fire, rstn, phi;
    logic judged = 1'b0;

    cuyama_model #(
        .CFLY(CFLY), .ROUT(ROUT), .LANDED(LANDED), .OFFSET(OFFSET), .COUT(COUT),
        .QDRIVE(QDRIVE), .IQ_VIN(IQ_VIN), .IQ_VOUT(IQ_VOUT), .V_START(1.203),
        .T_STEP(T_STEP)
    ) dut (
        .vin(vin), .iload(iload), .vref(vref), .clk(clk), .force_fire(force_fire),
        .vout(vout), .qin(qin), .clkp(clkp), .dec(dec), .fire(fire), .rstn(rstn), .phi(phi)
    );

    // ---- Load steps between the two ends of the range ----
    initial begin
        #(T_SETTLE);
        vmin = vout;
        vmax = vout;
        judged = 1'b1;
        for (int step = 0; step < STEPS; step++) begin
            iload = (step % 2 == 0) ? I_HIGH : I_LOW;
            #(T_HOLD);
        end
        judged = 1'b0;
        $display("draw %0d vmin %.6f vmax %.6f", INDEX, vmin, vmax);
    end

    always @(vout) begin
        if (judged) begin
            if (vout < vmin) vmin = vout;
            if (vout > vmax) vmax = vout;
        end
    end

endmodule
