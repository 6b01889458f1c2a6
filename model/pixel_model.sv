// Pixel timing model

`timescale 1ns/1ps

package pixel_model_pkg;

  // Dead time from avalanche onset until the excess bias is back at the trigger level.
  // The timer charges a fixed charge with the DAC current, which is n_base + code units.
  function automatic real dead_time_ns(input real t_fixed_ns, input real k_ns, input real n_base,
                                       input int code);
    return t_fixed_ns + k_ns / (n_base + code);
  endfunction

endpackage

module pixel_model (
  input  real        t_fixed_ns,
  input  real        k_ns,
  input  real        n_base,
  input  real        trigger_ns,
  input  real        quench_ns,
  input  real        path_ns,
  input  real        width_ns,
  input  logic [4:0] code,
  input  logic       photon,
  input  logic       saturate,
  output logic       avalanche,
  output logic       quenched,
  output logic       \event ,
  output logic       armed
);

  import pixel_model_pkg::*;

  real dead_ns;
  int  avalanches = 0;

  initial begin
    avalanche = 1'b0;
    quenched  = 1'b0;
    \event    = 1'b0;
    armed     = 1'b1;
  end

  // fire, quench and recover
  // A photon that arrives while the pixel is not armed is lost. Under saturating light
  // the next avalanche follows each re-arm after the trigger time, so the period is the
  // dead time plus trigger_ns.
  always begin
    if (!saturate)
      @(posedge photon or posedge saturate);
    #(trigger_ns);

    armed     = 1'b0;
    avalanche = 1'b1;
    dead_ns   = dead_time_ns(t_fixed_ns, k_ns, n_base, code);
    avalanches++;
    fork
      begin
        #(path_ns) \event = 1'b1;
        #(width_ns) \event = 1'b0;
      end
    join_none

    #(quench_ns);
    avalanche = 1'b0;
    quenched  = 1'b1;

    #(dead_ns - quench_ns);
    quenched = 1'b0;
    armed    = 1'b1;
  end

endmodule
