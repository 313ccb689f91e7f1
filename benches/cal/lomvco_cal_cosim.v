// ============================================================================
//  lomvco_cal_cosim.v  lomvco_cal with one vector each way for d_cosim
// ============================================================================

// vlnggen can reorder the ports of the top module, so the search sees
// ngspice through one input vector and one output vector. Element 0 of the
// d_cosim port list is the most significant bit of each.
module lomvco_cal_cosim (
    input  wire [15:0] digital_in,      // clk_ref rst_n start clk_div target[11:0]
    output wire [5:0]  digital_out      // code[2:0] busy done error
);

    lomvco_cal search (
        .clk_ref (digital_in[15]),
        .rst_n   (digital_in[14]),
        .start   (digital_in[13]),
        .clk_div (digital_in[12]),
        .target  (digital_in[11:0]),
        .code    (digital_out[5:3]),
        .busy    (digital_out[2]),
        .done    (digital_out[1]),
        .error   (digital_out[0])
    );

endmodule
