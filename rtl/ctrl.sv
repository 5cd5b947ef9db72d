// ---------------------------------------------------------------------------
// ctrl.sv   Pulse-skipping controller of the converter
// ---------------------------------------------------------------------------

module ctrl (
    input  logic clkp,
    input  logic rstn,
    input  logic dec,
    input  logic force_fire,
    output logic fire
);

    logic clkp_n;
    logic low_last;
    logic low_before;

    // One inverter serves every register, which take DEC at the end of CLKP.
    assign clkp_n = ~clkp;

    // A fire set here is applied at the next edge, after the next sample,
    // so a fire in flight counts as landed unless the output was also low
    // at the two samples before this one.
    //
    // RSTN is released at any time against CLKP. A recovery miss at release
    // can only move the first decision by one edge, which the loop absorbs,
    // so release is not synchronised.
    always_ff @(posedge clkp_n or negedge rstn) begin
        if (!rstn) begin
            fire       <= 1'b1;
            low_last   <= 1'b0;
            low_before <= 1'b0;
        end else begin
            fire       <= force_fire | (dec & (~fire | (low_last & low_before)));
            low_last   <= dec;
            low_before <= low_last;
        end
    end

endmodule
