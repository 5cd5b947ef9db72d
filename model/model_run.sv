// ---------------------------------------------------------------------------
// model_run.sv   Converter model in a bench: load, line and figures
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_run;

    // ---- Block figures (set with iverilog -P) ----
    parameter real CFLY    = 60.2e-12;
    parameter real ROUT    = 71.0;
    parameter real LANDED  = 0.989;
    parameter real OFFSET  = 0.0;
    parameter real COUT    = 5.35e-9;
    parameter real QDRIVE  = 5.4e-12;
    parameter real IQ_VIN  = 4.5e-6;
    parameter real IQ_VOUT = 9.4e-6;
    parameter real V_START = 1.203;

    real  vin;
    real  iload;
    real  vref = 0.96;
    logic clk = 1'b0;
    logic force_fire = 1'b0;
    real  vout;
    real  qin;
    logic clkp, dec, fire, rstn, phi;

    cuyama_model #(
        .CFLY(CFLY), .ROUT(ROUT), .LANDED(LANDED), .OFFSET(OFFSET), .COUT(COUT),
        .QDRIVE(QDRIVE), .IQ_VIN(IQ_VIN), .IQ_VOUT(IQ_VOUT), .V_START(V_START)
    ) dut (
        .vin(vin), .iload(iload), .vref(vref), .clk(clk), .force_fire(force_fire),
        .vout(vout), .qin(qin), .clkp(clkp), .dec(dec), .fire(fire), .rstn(rstn), .phi(phi)
    );

    // ---- Run settings ----
    real vin0, vin1, iload0, iload1;
    real t_settle, t_stop, t_load, t_line, t_trace;
    int  trace;

    // ---- Window figures ----
    real    sum, vmin, vmax, q_start, t_start;
    longint fires;
    real    vmin_all, vmax_all;

    always #25 clk = ~clk;

    initial begin
        if (!$value$plusargs("vin=%f", vin0)) vin0 = 3.3;
        if (!$value$plusargs("vin_step=%f", vin1)) vin1 = vin0;
        if (!$value$plusargs("iload=%f", iload0)) iload0 = 1e-3;
        if (!$value$plusargs("iload_step=%f", iload1)) iload1 = iload0;
        if (!$value$plusargs("settle_us=%f", t_settle)) t_settle = 5;
        if (!$value$plusargs("stop_us=%f", t_stop)) t_stop = 25;
        if (!$value$plusargs("load_us=%f", t_load)) t_load = -1;
        if (!$value$plusargs("line_us=%f", t_line)) t_line = -1;
        if (!$value$plusargs("trace_ns=%f", t_trace)) t_trace = 0;
        if ($test$plusargs("force")) force_fire = 1'b1;
        vin = vin0;
        iload = iload0;
        if (t_trace > 0)
            trace = $fopen("model_trace.csv", "w");
    end

    // ---- Load and line steps ----
    initial begin
        #1;
        if (t_load >= 0) begin
            while (1) begin
                #(t_load * 1000.0) iload = iload1;
                #(t_load * 1000.0) iload = iload0;
            end
        end
    end

    initial begin
        #1;
        if (t_line >= 0) begin
            while (1) begin
                #(t_line * 1000.0) vin = vin1;
                #(t_line * 1000.0) vin = vin0;
            end
        end
    end

    // ---- Trace ----
    initial begin
        #2;
        if (t_trace > 0) begin
            $fdisplay(trace, "t_us,vout,iload,vin,fire");
            forever begin
                $fdisplay(trace, "%.4f,%.6f,%.4e,%.4f,%0d", $realtime / 1000.0, vout, iload, vin, fire);
                #(t_trace);
            end
        end
    end

    // ---- Figures over the window ----
    initial begin
        fires = 0;
        #(t_settle * 1000.0);
        sum = 0.0;
        vmin = vout;
        vmax = vout;
        q_start = qin;
        t_start = $realtime;
        while ($realtime < t_stop * 1000.0) begin
            #0.5;
            sum = sum + vout;
            if (vout < vmin) vmin = vout;
            if (vout > vmax) vmax = vout;
        end
        report();
        $finish;
    end

    always @(phi) fires = fires + 1;

    task automatic report;
        real mean, span, iin, eff;
        mean = sum / (($realtime - t_start) / 0.5);
        span = ($realtime - t_start) * 1e-9;
        iin = (qin - q_start) / span;
        eff = 100.0 * iload0 * mean / (vin0 * iin);
        $display("vout_mean = %.6f", mean);
        $display("vout_min = %.6f", vmin);
        $display("vout_max = %.6f", vmax);
        $display("ripple_mv = %.3f", (vmax - vmin) * 1000.0);
        $display("iin_ua = %.4f", iin * 1e6);
        $display("eff_pct = %.3f", eff);
        $display("fires = %0d", fires);
    endtask

endmodule
