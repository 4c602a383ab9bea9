`timescale 1ps/1fs

// PFD, charge pump and loop capacitor
//
// While en, retimed at ph0's rising edge, is high, up rises at ph0's rising
// edge and dn at ph10's. Both reset pfd_reset_ps after the later one, and at
// the reset vctrl moves by the integral of gain(v)/1000 V a ps over the net
// width w_up - w_dn - cp_offset_ps, so the net charge is zero when ph10 lags
// ph0 by cp_offset_ps. The gain follows vctrl through a wide pulse, because
// the pump current is mirrored from the line's own bias. The preset switch
// pulls vctrl toward cp_vpre with time constant cp_tpre_ps.

module model_pfd_pump (
  input  logic ph0,
  input  logic ph10,
  input  logic en,
  input  logic preset,
  input  logic power_on,
  output logic up,
  output logic dn,
  output real  vctrl
);

  localparam int MAX_POINTS = 8;

  // The preset is applied in steps this far apart, each exact to the exponential
  localparam real PRESET_STEP_PS = 10.0;

  // The pump can't take vctrl past its rails, however wide a pulse
  localparam real SUPPLY_V = 0.7;

  model_args args ();

  int  gain_points;
  real gain_volts [MAX_POINTS];
  real gains      [MAX_POINTS];
  real cp_offset_ps;
  real pfd_reset_ps;
  real cp_vpre;
  real cp_tpre_ps;

  logic enabled   = 1'b0;
  logic resetting = 1'b0;
  real  up_time;
  real  dn_time;
  logic presetting = 1'b0;
  real  preset_start;
  real  preset_from;

  // Parameters
  initial begin
    up = 1'b0;
    dn = 1'b0;
    vctrl = 0.0;
    gain_points = args.int_arg("cp_n");
    if (gain_points < 1 || gain_points > MAX_POINTS)
      $fatal(1, "model: cp_n = %0d, 1 to %0d points allowed", gain_points, MAX_POINTS);
    for (int i = 0; i < gain_points; i++) begin
      gain_volts[i] = args.real_arg($sformatf("cp_v%0d", i));
      gains[i]      = args.real_arg($sformatf("cp_gain%0d", i));
      if (i > 0 && !(gain_volts[i] > gain_volts[i - 1]))
        $fatal(1, "model: cp_v%0d does not rise", i);
    end
    cp_offset_ps = args.real_arg("cp_offset_ps");
    pfd_reset_ps = args.real_arg("pfd_reset_ps");
    cp_vpre      = args.real_arg("cp_vpre");
    cp_tpre_ps   = args.real_arg("cp_tpre_ps");
    if (!(pfd_reset_ps > 0.0) || !(cp_tpre_ps > 0.0))
      $fatal(1, "model: pfd_reset_ps and cp_tpre_ps must be positive");
  end

  // Pump gain in mV/ps, held at the end values outside the table
  function automatic real gain_at(input real v);
    int i;
    if (gain_points == 1 || v <= gain_volts[0])
      return gains[0];
    if (v >= gain_volts[gain_points - 1])
      return gains[gain_points - 1];
    i = 0;
    while (v > gain_volts[i + 1])
      i++;
    return gains[i] + (gains[i + 1] - gains[i]) * (v - gain_volts[i]) / (gain_volts[i + 1] - gain_volts[i]);
  endfunction

  // vctrl after width_ps of net pump current from v, in 1 ps steps at the gain of each step
  function automatic real pumped(input real v, input real width_ps);
    real left;
    real part;
    left = width_ps < 0.0 ? -width_ps : width_ps;
    while (left > 0.0) begin
      part = left < 1.0 ? left : 1.0;
      v = rail(v + (width_ps < 0.0 ? -1.0 : 1.0) * gain_at(v) * part / 1000.0);
      left = left - part;
    end
    return v;
  endfunction

  function automatic real rail(input real v);
    if (v < 0.0)
      return 0.0;
    if (v > SUPPLY_V)
      return SUPPLY_V;
    return v;
  endfunction

  // PFD. The edge that retimes en high sets nothing itself, so the first
  // edge after release is ph10.
  always @(posedge ph0) begin
    if (enabled && !up && !resetting) begin
      up = 1'b1;
      up_time = $realtime;
      if (dn)
        start_reset();
    end
    if (enabled && en !== 1'b1)
      cut_pulses();
    enabled = en === 1'b1;
  end

  always @(posedge ph10) begin
    if (enabled && !dn && !resetting) begin
      dn = 1'b1;
      dn_time = $realtime;
      if (up)
        start_reset();
    end
  end

  task automatic start_reset();
    resetting = 1'b1;
    fork
      begin
        #(pfd_reset_ps);
        vctrl = pumped(vctrl, ($realtime - up_time) - ($realtime - dn_time) - cp_offset_ps);
        up = 1'b0;
        dn = 1'b0;
        resetting = 1'b0;
      end
    join_none
  endtask

  // A PFD put back into reset with one pulse open still delivers that pulse's charge
  task automatic cut_pulses();
    if (resetting)
      return;
    if (up)
      vctrl = pumped(vctrl, $realtime - up_time);
    if (dn)
      vctrl = pumped(vctrl, -($realtime - dn_time));
    up = 1'b0;
    dn = 1'b0;
  endtask

  // Preset switch
  function automatic real preset_value();
    return cp_vpre + (preset_from - cp_vpre) * $exp(-($realtime - preset_start) / cp_tpre_ps);
  endfunction

  always @(posedge preset) begin
    presetting = 1'b1;
    preset_start = $realtime;
    preset_from = vctrl;
    while (preset === 1'b1) begin
      #(PRESET_STEP_PS);
      if (preset === 1'b1)
        vctrl = preset_value();
    end
  end

  always @(negedge preset)
    if (presetting) begin
      vctrl = preset_value();
      presetting = 1'b0;
    end

  // Supply
  always @(power_on)
    if (power_on !== 1'b1)
      vctrl = 0.0;

  // Host access for benches that start the loop at a chosen voltage
  task automatic set_vctrl(input real v);
    vctrl = v;
  endtask

endmodule
