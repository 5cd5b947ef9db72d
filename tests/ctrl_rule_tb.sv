// ---------------------------------------------------------------------------
// ctrl_rule_tb.sv   Decision rule of the controller, edge by edge
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_rule_tb;

    logic clkp = 1'b0;
    logic rstn = 1'b1;
    logic dec = 1'b0;
    logic force_fire = 1'b0;
    logic fire;
    int   errors = 0;

    ctrl dut (.clkp(clkp), .rstn(rstn), .dec(dec), .force_fire(force_fire), .fire(fire));

    // One CLKP pulse, DEC and FORCE held across it
    task automatic sample(input logic low, input logic forced, input logic expected);
        dec = low;
        force_fire = forced;
        #5 clkp = 1'b1;
        #4 clkp = 1'b0;
        #1;
        if (fire !== expected) begin
            $display("FAIL at %0t: dec=%b force=%b fire=%b, expected %b", $time, low, forced, fire, expected);
            errors++;
        end
        #15;
    endtask

    initial begin
        // ---- Reset ----
        #1 rstn = 1'b0;
        #2;
        if (fire !== 1'b1) begin
            $display("FAIL: fire=%b in reset, expected 1", fire);
            errors++;
        end
        #7 rstn = 1'b1;

        // ---- Settle with the output high ----
        sample(0, 0, 0);
        sample(0, 0, 0);
        sample(0, 0, 0);

        // ---- Two low samples give one fire ----
        sample(1, 0, 1);
        sample(1, 0, 0);
        sample(0, 0, 0);
        sample(0, 0, 0);

        // ---- Three low samples give a second fire ----
        sample(1, 0, 1);
        sample(1, 0, 0);
        sample(1, 0, 1);
        sample(1, 0, 1);
        sample(0, 0, 0);
        sample(0, 0, 0);

        // ---- FORCE fires at every edge ----
        sample(0, 1, 1);
        sample(0, 1, 1);
        sample(1, 1, 1);
        sample(0, 0, 0);

        // ---- Reset in the middle of a run ----
        rstn = 1'b0;
        #1;
        if (fire !== 1'b1) begin
            $display("FAIL: fire=%b after reset, expected 1", fire);
            errors++;
        end
        #2 rstn = 1'b1;
        sample(1, 0, 0);

        $display("ctrl_rule_tb: %0d errors", errors);
        $finish;
    end

endmodule
