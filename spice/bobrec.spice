* ----------------------------------------------------------------------------
* bobrec.spice    Bobrec top, analog front end and SAR logic
* ----------------------------------------------------------------------------
* The SAR runs through d_cosim from the Verilator model that `make cosim`
* builds. The bridges stand for the logic's own input and output cells.

.subckt bobrec VDD VSS CLK RST_N RANGE IREF VEXC ROT INP INN OUTP OUTN READY
Xfe VDD VSS CLK RST_N RANGE IREF VEXC ROT INP INN OUTP OUTN READY
+   LCLK LRSTN LRANGE LCMP LD5 LD4 LD3 LD2 LD1 LD0 LREADY LRSEL LSEN frontend

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
Alogic_in  [LCLK LRSTN LRANGE LCMP] [dclk drstn drange dcmp] logic_in
Asar       [dclk drstn drange dcmp]
+          [dd5 dd4 dd3 dd2 dd1 dd0 dready drsel dsen] null sar_logic
Alogic_out [dd5 dd4 dd3 dd2 dd1 dd0 dready drsel dsen]
+          [LD5 LD4 LD3 LD2 LD1 LD0 LREADY LRSEL LSEN] logic_out

.model logic_in  adc_bridge (in_low={vdd/2} in_high={vdd/2})
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                            t_rise=0.5n t_fall=0.5n)
.model sar_logic d_cosim (simulation="$ROOT/build/cosim/sar_cosim.so")
.ends bobrec
