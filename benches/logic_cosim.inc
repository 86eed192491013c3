* ---------------------------------------------------------------------------
* logic_cosim.inc  blanking logic as a Verilator model in d_cosim
* ---------------------------------------------------------------------------

* The first node of each vector is the highest bit of the Verilog port, so
* [clk pd comp] is in[2:0]. The bridges switch at half of the corner supply,
* and DONE is driven to the corner supply.
.model tolrail_logic_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model tolrail_logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                                   t_rise=2n t_fall=2n)
.model tolrail_logic_model d_cosim simulation="$ROOT/build/cosim/tolrail_logic_cosim.so"

.subckt tolrail_logic_cosim clk pd comp done
ALOGICIN  [clk pd comp] [clk_d pd_d comp_d] tolrail_logic_adc
ALOGIC    [clk_d pd_d comp_d] [done_d] tolrail_logic_model
ALOGICOUT [done_d] [done] tolrail_logic_dac
.ends tolrail_logic_cosim
