* Routed clock-to-output delays and output ramps of the SAR logic, picked by the deck's VDD
* Each Liberty corner of the kit's cells has its own supply (slow 1.08 V, typical
* 1.2 V, fast 1.32 V), so VDD names the corner. At 1.32 V the deck runs hot while
* the fast Liberty is at -40 C, and a short logic delay flatters the DAC's settling,
* so the longer of typical and fast is taken there, for the ramps as well.
.include $ROOT/build/flow/logic_delays.inc
.param logic_trk_delay = {vdd < 1.14 ? logic_trk_slow : vdd > 1.26 ? max(logic_trk_typ, logic_trk_fast) : logic_trk_typ}
.param logic_trktop_delay = {vdd < 1.14 ? logic_trktop_slow : vdd > 1.26 ? max(logic_trktop_typ, logic_trktop_fast) : logic_trktop_typ}
.param logic_hi_delay = {vdd < 1.14 ? logic_hi_slow : vdd > 1.26 ? max(logic_hi_typ, logic_hi_fast) : logic_hi_typ}
.param logic_lo_delay = {vdd < 1.14 ? logic_lo_slow : vdd > 1.26 ? max(logic_lo_typ, logic_lo_fast) : logic_lo_typ}
.param logic_eoc_delay = {vdd < 1.14 ? logic_eoc_slow : vdd > 1.26 ? max(logic_eoc_typ, logic_eoc_fast) : logic_eoc_typ}
.param logic_dout_delay = {vdd < 1.14 ? logic_dout_slow : vdd > 1.26 ? max(logic_dout_typ, logic_dout_fast) : logic_dout_typ}
.param logic_trk_ramp = {vdd < 1.14 ? logic_trk_ramp_slow : vdd > 1.26 ? max(logic_trk_ramp_typ, logic_trk_ramp_fast) : logic_trk_ramp_typ}
.param logic_trktop_ramp = {vdd < 1.14 ? logic_trktop_ramp_slow : vdd > 1.26 ? max(logic_trktop_ramp_typ, logic_trktop_ramp_fast) : logic_trktop_ramp_typ}
.param logic_hi_ramp = {vdd < 1.14 ? logic_hi_ramp_slow : vdd > 1.26 ? max(logic_hi_ramp_typ, logic_hi_ramp_fast) : logic_hi_ramp_typ}
.param logic_lo_ramp = {vdd < 1.14 ? logic_lo_ramp_slow : vdd > 1.26 ? max(logic_lo_ramp_typ, logic_lo_ramp_fast) : logic_lo_ramp_typ}
.param logic_eoc_ramp = {vdd < 1.14 ? logic_eoc_ramp_slow : vdd > 1.26 ? max(logic_eoc_ramp_typ, logic_eoc_ramp_fast) : logic_eoc_ramp_typ}
.param logic_dout_ramp = {vdd < 1.14 ? logic_dout_ramp_slow : vdd > 1.26 ? max(logic_dout_ramp_typ, logic_dout_ramp_fast) : logic_dout_ramp_typ}
