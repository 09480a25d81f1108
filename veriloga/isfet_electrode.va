// Ideal ISFET electrolyte electrode: V(sense) follows V(ref) less the Nernst-type chemical potential set by V(ph).

`include "constants.vams"
`include "disciplines.vams"

module isfet_electrode(ref, sense, ph);
    inout ref, sense;
    input ph;
    electrical ref, sense, ph;

    // PARAMETERS
    parameter real gamma = 0.0;                    // V, reference offset
    parameter real c_dl = 0.0 from [0:inf);        // F/m2, double-layer capacitance
    parameter real beta_int = 1.0e18 from (0:inf); // 1/m2, intrinsic buffer capacity

    real temperature_k, thermal_voltage, alpha, phi0, vchem;

    analog begin
        // SENSITIVITY
        temperature_k = $temperature;
        thermal_voltage = `P_K * temperature_k / `P_Q;
        alpha = 1.0 / (2.302 * `P_K * temperature_k * c_dl / (`P_Q * `P_Q * beta_int) + 1.0);

        // ELECTROLYTE POTENTIAL
        phi0 = 2.302 * thermal_voltage * alpha * V(ph);
        vchem = gamma + phi0;
        V(ref, sense) <+ vchem;
    end
endmodule
