// Lucor playback testbench: {{title}}
// Template lucor/verilog/templates/playback_tb.v (lucor/correlate/playback.py).
// The design's gate-level netlist on Lucor's cell models, OpenSTA's SDF
// annotated ($sdf_annotate: IOPATH and INTERCONNECT), the conditional path
// delays Icarus cannot take from the SDF's COND set by defparam, the same
// stimulus as the ngspice deck (events at the 50 % points of its ramps), and
// every net of the design dumped to a VCD.
`timescale 1ns/1fs
module lucor_playback_tb;
  reg {{regs}};
  wire {{wires}};   // connected: an unconnected output port stops Icarus's INTERCONNECT annotation
  {{top}} dut ({{connections}});
{{defparams}}
  initial begin
    $sdf_annotate("{{sdf}}", dut);
    $dumpfile("{{vcd}}");
    $dumpvars(1, dut);
  end
  // stimulus: initial values, then each event at its absolute time (ns)
  initial begin
{{initial}}
{{events}}
    #{{tail}} $finish;
  end
endmodule
