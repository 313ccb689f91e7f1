// ============================================================================
//  lomvco.va  VCO frequency from band code and vtune
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module lomvco_freq(b2, b1, b0, vtune, freq);
    input b2, b1, b0, vtune;
    output freq;
    electrical b2, b1, b0, vtune, freq;

    // tank
    parameter real l_tank   = 1.2e-9   from (0:inf);
    parameter real c_fixed  = 640e-15  from (0:inf);
    parameter real c_unit   = 46e-15   from (0:inf);

    // fine capacitors
    parameter real c_fine   = 75e-15   from (0:inf);
    parameter real v_mid    = 0.36;
    parameter real v_scale  = 0.27     from (0:inf);

    // code inputs, read against half the supply
    parameter real v_logic  = 0.6;

    real code, c_tank;

    analog begin
        code = 4.0 * (V(b2) > v_logic) + 2.0 * (V(b1) > v_logic) + (V(b0) > v_logic);
        c_tank = c_fixed + c_unit * code + c_fine * tanh((V(vtune) - v_mid) / v_scale);

        // frequency in GHz as a voltage, so that an operating point reads it
        V(freq) <+ 1e-9 / (`M_TWO_PI * sqrt(l_tank * c_tank));
    end
endmodule
