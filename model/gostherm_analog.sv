// Real-number model of the Gostherm front end, integrator and comparator, clocked like the switch driver.
`timescale 1ns / 1ps

module gostherm_analog (
    input  logic clk,
    input  logic run,
    input  logic int_rst,
    input  logic fast,
    input  logic chop,
    output logic cmp,
    output logic bias_ok
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real KELVIN = 273.15;
  localparam real SILICON_GAP = 1.12;   // V

  // CONDITIONS
  real temp_c = 25.0;
  real vdda = 3.3;

  // FRONT END
  // Defaults from the block runs of model_trim at tt without mismatch, op-amp and sc_network extracted
  real vbe_ref = 0.72307;           // VBE_hi at 25 C and 3.3 V (front-end sweep, tt)
  real vbe_gap = 1.03641;           // extrapolated VBE at 0 K (front-end sweep, tt)
  real vbe_eta = 0.8617;            // factor of the VT ln(T) term (front-end sweep, tt)
  real vbe_square = -0.02436;       // term in (T/298.15 - 1)^2 left by the bias current's own curvature
  real vbe_leak = 0.0;              // term in (T/298.15)^3 exp(Eg/kTr - Eg/kT), junction leakage of the PTAT core
  real vbe_supply = 1.746e-3;       // dVBE/dvdda (front-end sweep at 2.97 and 3.63 V, tt)
  real ratio_nominal = 8.0;         // drawn current ratio of the front end
  real ratio_error = 0.06007;       // relative error of the 1:8 ratio, transistors and mirrors (front-end sweep, tt)
  real dvbe_slope = 0.1055;         // deviation of dVBE/VT from ln(ratio), per unit of T/298.15 - 1
  real dvbe_square = 0.00368;       // and per unit of (T/298.15 - 1)^2
  real dvbe_supply = 1.84e-5;       // ddVBE/dvdda (front-end sweep at 2.97 and 3.63 V, tt)

  // CAPACITORS, in units of about 100 fF
  real c_vbe = 2.0;                 // C_vbe units (sc_network)
  real c_ptat = 14.0;               // C_ptat units (sc_network, alpha 7 from front_end_curvature)
  real c_int = 16.0;                // C_int units (sc_network)
  real c_vg = 0.3;                  // parasitic on vg in units: switch and chopper diffusions, op-amp gates
  real c_unit_f = 99.7e-15;         // one cap_cmim unit, 8.1 um square (kit area and perimeter terms)
  real cap_error_vbe = 0.0;         // relative error of C_vbe against C_int
  real cap_error_ptat = 0.0;        // relative error of C_ptat against C_int

  // OP-AMP
  // Offset against temperature, t = (T - 25 C)/100, per mode and chop state (offset run, tt)
  real offset_fast_chop0 = 3.5e-6, offset_fast_chop0_t1 = 7.9e-6, offset_fast_chop0_t2 = 2.0e-6;
  real offset_fast_chop1 = 3.5e-6, offset_fast_chop1_t1 = 7.9e-6, offset_fast_chop1_t2 = 2.0e-6;
  real offset_lowpower_chop0 = -1.7e-6, offset_lowpower_chop0_t1 = -94.9e-6, offset_lowpower_chop0_t2 = 84.8e-6;
  real offset_lowpower_chop1 = -1.7e-6, offset_lowpower_chop1_t1 = -94.9e-6, offset_lowpower_chop1_t2 = 84.8e-6;
  real gain_fast = 15736.0;         // DC gain, 83.9 dB (offset run, AC at 0.1 Hz, tt)
  real gain_lowpower = 20766.0;     // DC gain, 86.3 dB (offset run, AC at 0.1 Hz, tt)
  integer chop_hold_low = 0;        // 1 holds the chopper in its first state whatever chop does

  // PACKETS
  // Relative error of each packet against C_sel times its front-end step: settling, switch charge
  // and ratio mismatch of the branch (packet run, tt)
  real packet_error_vbe_fast = -7.66e-3;
  real packet_error_ptat_fast = -6.72e-3;
  real packet_error_vbe_lowpower = -5.95e-3;
  real packet_error_ptat_lowpower = -6.56e-3;

  // LEAKAGE INTO VG
  // Current at 125 C against vg - vcm, each switch state, halving every leak_halving_c below
  // (leakage run, tt: 68, 83 and 125 fA/mV)
  real leak_hold = -0.15e-15, leak_hold_slope = 67.6e-12;
  real leak_vbe = -0.15e-15, leak_vbe_slope = 82.5e-12;
  real leak_ptat = -0.15e-15, leak_ptat_slope = 124.8e-12;
  real leak_halving_c = 7.6;

  // COMPARATOR AND TIMING
  real cmp_offset = 0.0;            // input offset against vcm (not measured, set to zero)
  real gap_ns = 20.0;               // clock edge to the phase that it starts (switch_timing, tt, schematic)
  real bias_ok_us = 4.0;            // bias_ok after the supply (late_supply, tt)

  // STATE
  real mu;                          // ideal ones density of the present parameters
  real vbe_hi, dvbe;                // front-end steps at temp_c and vdda
  real charge;                      // charge on vg against vcm, in units times volts
  real vint;                        // vint - vcm
  real vg;                          // vg - vcm
  real offset;                      // op-amp offset in the present chop state
  real gain;
  real phase_start;                 // time of the last phase change, ns
  logic run_hv, int_rst_hv, chop_hv, sel;
  logic in_phase2;

  // PARAMETER FILE
  // Returns an empty string when every line was read, or else what went wrong
  function automatic string read_parameters(input string path);
    integer file, count;
    logic [8*40-1:0] name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) return {"cannot open ", path};
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == 2) begin
        if (!set_parameter(name, value)) begin
          $fclose(file);
          return $sformatf("unknown parameter %0s in %s", name, path);
        end
      end else if (count > 0 || !$feof(file)) begin
        $fclose(file);
        return {"unreadable line in ", path};
      end
    end
    $fclose(file);
    return "";
  endfunction

  function automatic bit set_parameter(input logic [8*40-1:0] name, input real value);
    set_parameter = 1'b1;
    case (name)
      "vbe_ref": vbe_ref = value;
      "vbe_gap": vbe_gap = value;
      "vbe_eta": vbe_eta = value;
      "vbe_square": vbe_square = value;
      "vbe_leak": vbe_leak = value;
      "vbe_supply": vbe_supply = value;
      "ratio_nominal": ratio_nominal = value;
      "ratio_error": ratio_error = value;
      "dvbe_slope": dvbe_slope = value;
      "dvbe_square": dvbe_square = value;
      "dvbe_supply": dvbe_supply = value;
      "c_vbe": c_vbe = value;
      "c_ptat": c_ptat = value;
      "c_int": c_int = value;
      "c_vg": c_vg = value;
      "c_unit_f": c_unit_f = value;
      "cap_error_vbe": cap_error_vbe = value;
      "cap_error_ptat": cap_error_ptat = value;
      "offset_fast_chop0": offset_fast_chop0 = value;
      "offset_fast_chop0_t1": offset_fast_chop0_t1 = value;
      "offset_fast_chop0_t2": offset_fast_chop0_t2 = value;
      "offset_fast_chop1": offset_fast_chop1 = value;
      "offset_fast_chop1_t1": offset_fast_chop1_t1 = value;
      "offset_fast_chop1_t2": offset_fast_chop1_t2 = value;
      "offset_lowpower_chop0": offset_lowpower_chop0 = value;
      "offset_lowpower_chop0_t1": offset_lowpower_chop0_t1 = value;
      "offset_lowpower_chop0_t2": offset_lowpower_chop0_t2 = value;
      "offset_lowpower_chop1": offset_lowpower_chop1 = value;
      "offset_lowpower_chop1_t1": offset_lowpower_chop1_t1 = value;
      "offset_lowpower_chop1_t2": offset_lowpower_chop1_t2 = value;
      "gain_fast": gain_fast = value;
      "gain_lowpower": gain_lowpower = value;
      "chop_hold_low": chop_hold_low = integer'(value);
      "packet_error_vbe_fast": packet_error_vbe_fast = value;
      "packet_error_ptat_fast": packet_error_ptat_fast = value;
      "packet_error_vbe_lowpower": packet_error_vbe_lowpower = value;
      "packet_error_ptat_lowpower": packet_error_ptat_lowpower = value;
      "leak_hold": leak_hold = value;
      "leak_hold_slope": leak_hold_slope = value;
      "leak_vbe": leak_vbe = value;
      "leak_vbe_slope": leak_vbe_slope = value;
      "leak_ptat": leak_ptat = value;
      "leak_ptat_slope": leak_ptat_slope = value;
      "leak_halving_c": leak_halving_c = value;
      "cmp_offset": cmp_offset = value;
      "gap_ns": gap_ns = value;
      "bias_ok_us": bias_ok_us = value;
      default: set_parameter = 1'b0;
    endcase
  endfunction

  // FRONT END EQUATIONS
  function automatic real thermal_voltage(input real celsius);
    return BOLTZMANN * (celsius + KELVIN) / CHARGE;
  endfunction

  // saturation current of a junction against its value at 25 C
  function automatic real junction_leakage(input real celsius);
    real ratio;
    ratio = (celsius + KELVIN) / (25.0 + KELVIN);
    return ratio * ratio * ratio * $exp(SILICON_GAP / thermal_voltage(25.0) - SILICON_GAP / thermal_voltage(celsius));
  endfunction

  function automatic real vbe_at(input real celsius, input real supply);
    real ratio;
    ratio = (celsius + KELVIN) / (25.0 + KELVIN);
    return vbe_gap - (vbe_gap - vbe_ref) * ratio - vbe_eta * thermal_voltage(celsius) * $ln(ratio)
           + vbe_square * (ratio - 1.0) * (ratio - 1.0) + vbe_leak * junction_leakage(celsius)
           + vbe_supply * (supply - 3.3);
  endfunction

  function automatic real dvbe_at(input real celsius, input real supply);
    real ratio;
    ratio = (celsius + KELVIN) / (25.0 + KELVIN);
    return thermal_voltage(celsius) * ($ln(ratio_nominal * (1.0 + ratio_error)) + dvbe_slope * (ratio - 1.0)
           + dvbe_square * (ratio - 1.0) * (ratio - 1.0)) + dvbe_supply * (supply - 3.3);
  endfunction

  // OP-AMP EQUATIONS
  function automatic real offset_at(input logic fast_mode, input logic chopped, input real celsius);
    real t;
    t = (celsius - 25.0) / 100.0;
    case ({fast_mode, chopped})
      2'b10: return offset_fast_chop0 + offset_fast_chop0_t1 * t + offset_fast_chop0_t2 * t * t;
      2'b11: return offset_fast_chop1 + offset_fast_chop1_t1 * t + offset_fast_chop1_t2 * t * t;
      2'b00: return offset_lowpower_chop0 + offset_lowpower_chop0_t1 * t + offset_lowpower_chop0_t2 * t * t;
      default: return offset_lowpower_chop1 + offset_lowpower_chop1_t1 * t + offset_lowpower_chop1_t2 * t * t;
    endcase
  endfunction

  // vg follows from the charge on it: vg = offset - vint/gain and charge = c_int (vg - vint) + c_vg vg
  task automatic settle_hold();
    vint = ((c_int + c_vg) * offset - charge) / (c_int * (1.0 + 1.0 / gain) + c_vg / gain);
    vg = offset - vint / gain;
  endtask

  // LEAKAGE
  function automatic real leak_current(input int state, input real vg_offset);
    real scale;
    scale = $pow(0.5, (125.0 - temp_c) / leak_halving_c);
    case (state)
      1: return scale * (leak_vbe + leak_vbe_slope * vg_offset);
      2: return scale * (leak_ptat + leak_ptat_slope * vg_offset);
      default: return scale * (leak_hold + leak_hold_slope * vg_offset);
    endcase
  endfunction

  task automatic leak(input int state);
    real elapsed;
    elapsed = ($realtime - phase_start) * 1e-9;
    phase_start = $realtime;
    if (!int_rst_hv) begin
      charge = charge + leak_current(state, vg) * elapsed / c_unit_f;
      settle_hold();
    end
  endtask

  // PACKET
  // The selected capacitor joins vg with its bottom plate at vcm while its top plate steps by
  // step; vint and vg settle together, and the capacitor leaves with its share of the charge.
  task automatic transfer(input real capacitance, input real step, input real error);
    real total;
    total = charge + capacitance * step * (1.0 + error);
    vint = ((c_int + c_vg + capacitance) * offset - total) / (c_int * (1.0 + 1.0 / gain) + (c_vg + capacitance) / gain);
    vg = offset - vint / gain;
    charge = total - capacitance * vg;
    settle_hold();
  endtask

  task automatic update_mu();
    real alpha;
    vbe_hi = vbe_at(temp_c, vdda);
    dvbe = dvbe_at(temp_c, vdda);
    alpha = c_ptat * (1.0 + cap_error_ptat) / (c_vbe * (1.0 + cap_error_vbe));
    mu = alpha * dvbe / (vbe_hi + alpha * dvbe);
  endtask

  // START
  initial begin
    string path, problem;
    if ($value$plusargs("model_params=%s", path)) begin
      problem = read_parameters(path);
      if (problem != "") $fatal(1, "gostherm_analog: %0s", problem);
    end
    if (!$value$plusargs("temp_c=%f", temp_c)) temp_c = 25.0;
    if (!$value$plusargs("vdda=%f", vdda)) vdda = 3.3;
    update_mu();
    run_hv = 1'b0;
    int_rst_hv = 1'b1;
    chop_hv = 1'b0;
    sel = 1'b0;
    cmp = 1'b0;
    in_phase2 = 1'b0;
    gain = gain_fast;
    offset = 0.0;
    charge = 0.0;
    vint = 0.0;
    vg = 0.0;
    phase_start = 0.0;
    bias_ok = 1'b0;
    #(bias_ok_us * 1000.0) bias_ok = 1'b1;
  end

  // PHASE 1
  // The comparator is clocked by phase 1 and decides on vint as phase 2 left it. run, int_rst and
  // chop are retimed on the same phase 1, so the decision comes before the chop or reset takes effect.
  always @(posedge clk) begin
    #(gap_ns);
    leak(in_phase2 && run_hv ? (sel ? 1 : 2) : 0);
    in_phase2 = 1'b0;
    sel = vint > cmp_offset;
    cmp = sel;

    run_hv = run;
    int_rst_hv = int_rst;
    chop_hv = chop && chop_hold_low == 0;
    gain = fast ? gain_fast : gain_lowpower;
    offset = offset_at(fast, chop_hv, temp_c);
    if (int_rst_hv) begin
      vg = offset / (1.0 + 1.0 / gain);
      vint = vg;
      charge = c_vg * vg;
    end else begin
      settle_hold();
    end
  end

  // PHASE 2
  // Only a phase 2 after a phase 1 with run_hv high is steered: sel high moves a VBE packet, which
  // takes vint down, and sel low a PTAT packet, which takes it up.
  always @(negedge clk) begin
    #(gap_ns);
    leak(0);
    in_phase2 = 1'b1;
    if (run_hv && !int_rst_hv) begin
      if (sel)
        transfer(c_vbe * (1.0 + cap_error_vbe), vbe_hi, fast ? packet_error_vbe_fast : packet_error_vbe_lowpower);
      else
        transfer(c_ptat * (1.0 + cap_error_ptat), -dvbe, fast ? packet_error_ptat_fast : packet_error_ptat_lowpower);
    end
  end

endmodule
