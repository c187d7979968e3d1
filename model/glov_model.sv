// GLOV real-number model
// VREF follows from the three diode groups, the Banba core loop that sets their currents, and the summing
// network's KCL at INN. Each evaluation iterates the loop at a fixed count, since the diode currents depend
// on the draw of the network that they feed. Parameters come from the glov_params package, which the model
// bench writes from block simulations at one corner and one mismatch draw.

`define DRIFT(name, dt, dv) drift(name``_C0, name``_C1, name``_C2, name``_C3, name``_D0, name``_D1, dt, dv)
`define DIODE(group) group``_IS, group``_N, group``_XTI, group``_EG, group``_NT, group``_RE, group``_RET

module glov_model
  import glov_params::*;
(
  input  real        temp_c,
  input  real        vdd,
  input  logic [4:0] a2_code,
  input  logic [4:0] a3_code,
  output real        vref,
  output real        v1,
  output real        v2,
  output real        v3,
  output logic       converged
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real KELVIN = 273.15;
  localparam real T_REF = 300.15;
  localparam real I_REF = 10e-6;
  localparam real T_HOT = 398.15;
  localparam real LEAK_XTI = 3.0;
  localparam real VDD_NOMINAL = 1.8;
  localparam real VREF_NOMINAL = 1.0;
  localparam int ITERATIONS = 60;

  // Value at dT from 27 C and dV from 1.8 V
  function automatic real drift(input real c0, c1, c2, c3, d0, d1, input real dt, dv);
    return c0 + dt * (c1 + dt * (c2 + dt * c3)) + dv * (d0 + d1 * dt);
  endfunction

  // SPICE diode law with a drifting slope and an emitter resistance
  function automatic real vbe(input real is_a, n, xti, eg, nt, re, ret, input real current, temp_k);
    real vt, dt, saturation;
    vt = BOLTZMANN * temp_k / CHARGE;
    dt = temp_k - T_REF;
    saturation = is_a * $pow(temp_k / T_REF, xti / n) * $exp((temp_k / T_REF - 1.0) * eg / (n * vt));
    return n * vt * $ln(current / saturation) + nt * dt * vt * $ln(current / I_REF) + (re + ret * dt) * current;
  endfunction

  // Junction saturation current over temperature, 1 at 125 C
  function automatic real leak_shape(input real eg, temp_k);
    return $pow(temp_k / T_HOT, LEAK_XTI) * $exp(eg * CHARGE / BOLTZMANN * (1.0 / T_HOT - 1.0 / temp_k));
  endfunction

  // Ladder path: a base with every switch closed, plus each open bit's part, less the junctions' leak
  function automatic real path_ohm(input int path, input logic [4:0] code, input real dt, temp_k);
    real total;
    total = path_part(path, 0, 0) + dt * (path_part(path, 0, 1) + dt * path_part(path, 0, 2));
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (code[bit_index])
        total += path_part(path, bit_index + 1, 0)
                 + dt * (path_part(path, bit_index + 1, 1) + dt * path_part(path, bit_index + 1, 2));
    return total - path_leak(path, code) * leak_shape(path_leak_eg(path), temp_k);
  endfunction

  always @(temp_c, vdd, a2_code, a3_code) begin : evaluate
    real temp_k, dt, dv;
    real r_top, r_mid, r_bottom, r_string_b, beta_b, r0, vos_core, mirror_1, mirror_3, vos_sum, inverse_gain;
    real g_a2, g_a3, g_copy, g_f, g_g, w2, w3, w_foot, w_inn, well_a2, well_a3;
    real i1, i2, i3, i_string_a, i_foot, i_r0, i_m2, i_a2, i_a3;
    real v_tapa, v_foot, v_nb, v_inn, v_out, v_last;

    temp_k = temp_c + KELVIN;
    dt = temp_c - 27.0;
    dv = vdd - VDD_NOMINAL;

    // R1 strings, R0 and the core
    r_top = `DRIFT(R_TOP, dt, dv);
    r_mid = `DRIFT(R_MID, dt, dv);
    r_bottom = `DRIFT(R_BOTTOM, dt, dv);
    r_string_b = `DRIFT(R_STRING_B, dt, dv);
    beta_b = `DRIFT(BETA_B, dt, dv);
    r0 = `DRIFT(R0, dt, dv);
    vos_core = `DRIFT(VOS_CORE, dt, dv);
    mirror_1 = `DRIFT(MIRROR_1, dt, dv);
    mirror_3 = `DRIFT(MIRROR_3, dt, dv);

    // Summing amplifier and network
    vos_sum = `DRIFT(VOS_SUM, dt, dv);
    inverse_gain = `DRIFT(INVERSE_GAIN, dt, dv);
    g_a2 = 1.0 / path_ohm(PATH_A2_MAIN, a2_code, dt, temp_k);
    g_a3 = 1.0 / path_ohm(PATH_A3_MAIN, a3_code, dt, temp_k);
    g_copy = 1.0 / path_ohm(PATH_A2_COPY, a2_code, dt, temp_k) + 1.0 / path_ohm(PATH_A3_COPY, a3_code, dt, temp_k);
    g_f = 1.0 / `DRIFT(R_F, dt, dv);
    g_g = 1.0 / `DRIFT(R_G, dt, dv);
    w2 = g_a3 / g_f;
    w3 = g_a2 / g_f;
    w_foot = g_g / g_f;
    w_inn = 1.0 + (g_a2 + g_a3 + g_copy + g_g) / g_f;
    well_a2 = WELL_A2_CURRENT * leak_shape(WELL_A2_EG, temp_k);
    well_a3 = WELL_A3_CURRENT * leak_shape(WELL_A3_EG, temp_k);

    i1 = I_REF;
    i2 = I_REF;
    i3 = I_REF;
    i_foot = 0.0;
    v_out = VREF_NOMINAL;
    v_last = 0.0;
    for (int iteration = 0; iteration < ITERATIONS; iteration++) begin
      v1 = vbe(`DIODE(D1), i1, temp_k);
      v2 = vbe(`DIODE(D2), i2, temp_k);
      v3 = vbe(`DIODE(D3), i3, temp_k);

      // NA string, loaded at FOOT by Rg
      i_string_a = (v1 - r_bottom * i_foot) / (r_top + r_mid + r_bottom);
      v_tapa = v1 - r_top * i_string_a;
      v_foot = (i_string_a + i_foot) * r_bottom;

      // Core loop holds TAPB at TAPA less the core amplifier's offset
      v_nb = (v_tapa - vos_core) / beta_b;
      i_r0 = (v_nb - v2) / r0;
      i_m2 = i_r0 + v_nb / r_string_b;

      // KCL at INN, which the summing amplifier holds at TAPA
      // With INN and FOOT written in V1 this is VREF = w1 V1 - w2 V2 - w3 V3.
      v_inn = v_tapa + vos_sum - (v_out - VREF_NOMINAL) * inverse_gain;
      v_last = v_out;
      v_out = w_inn * v_inn - w2 * v2 - w3 * v3 - w_foot * v_foot;
      i_a3 = (v2 - v_inn) * g_a3;
      i_a2 = (v3 - v_inn) * g_a2;
      i_foot = (v_inn - v_foot) * g_g;

      // Group currents after the draw and the ladder wells' leak
      i1 = mirror_1 * i_m2 - i_string_a;
      i2 = i_r0 - i_a3 - well_a3;
      i3 = mirror_3 * i_m2 - i_a2 - well_a2;
    end
    converged = (v_out - v_last < 1e-9) && (v_last - v_out < 1e-9) && i1 > 0.0 && i2 > 0.0 && i3 > 0.0;
    vref = v_out;
  end

endmodule

`undef DRIFT
`undef DIODE
