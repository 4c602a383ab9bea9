`timescale 1ps/1fs

// vctrl monitor: trips at the two ends of the pump's working window

module model_vctrl_monitor (
  input  real  vctrl,
  output logic vlo,
  output logic vhi
);

  model_args args ();

  real vmon_lo;
  real vmon_hi;

  initial begin
    vmon_lo = args.real_arg("vmon_lo");
    vmon_hi = args.real_arg("vmon_hi");
    if (!(vmon_hi > vmon_lo))
      $fatal(1, "model: vmon_hi must lie above vmon_lo");
  end

  assign vlo = vctrl < vmon_lo;
  assign vhi = vctrl > vmon_hi;

endmodule
