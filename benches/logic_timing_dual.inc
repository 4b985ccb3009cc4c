* Routed clock-to-output delays and output ramps of the dual SAR logic, picked by the deck's VDD
* The choice of corner is that of benches/logic_timing.inc.
.include $ROOT/build/flow_dual/logic_delays.inc
.param logic_trk_delay = {vdd < 1.14 ? logic_trk_slow : vdd > 1.26 ? max(logic_trk_typ, logic_trk_fast) : logic_trk_typ}
.param logic_trktop_delay = {vdd < 1.14 ? logic_trktop_slow : vdd > 1.26 ? max(logic_trktop_typ, logic_trktop_fast) : logic_trktop_typ}
.param logic_hi_a_delay = {vdd < 1.14 ? logic_hi_a_slow : vdd > 1.26 ? max(logic_hi_a_typ, logic_hi_a_fast) : logic_hi_a_typ}
.param logic_lo_a_delay = {vdd < 1.14 ? logic_lo_a_slow : vdd > 1.26 ? max(logic_lo_a_typ, logic_lo_a_fast) : logic_lo_a_typ}
.param logic_hi_b_delay = {vdd < 1.14 ? logic_hi_b_slow : vdd > 1.26 ? max(logic_hi_b_typ, logic_hi_b_fast) : logic_hi_b_typ}
.param logic_lo_b_delay = {vdd < 1.14 ? logic_lo_b_slow : vdd > 1.26 ? max(logic_lo_b_typ, logic_lo_b_fast) : logic_lo_b_typ}
.param logic_eoc_delay = {vdd < 1.14 ? logic_eoc_slow : vdd > 1.26 ? max(logic_eoc_typ, logic_eoc_fast) : logic_eoc_typ}
.param logic_dout_a_delay = {vdd < 1.14 ? logic_dout_a_slow : vdd > 1.26 ? max(logic_dout_a_typ, logic_dout_a_fast) : logic_dout_a_typ}
.param logic_dout_b_delay = {vdd < 1.14 ? logic_dout_b_slow : vdd > 1.26 ? max(logic_dout_b_typ, logic_dout_b_fast) : logic_dout_b_typ}
.param logic_trk_ramp = {vdd < 1.14 ? logic_trk_ramp_slow : vdd > 1.26 ? max(logic_trk_ramp_typ, logic_trk_ramp_fast) : logic_trk_ramp_typ}
.param logic_trktop_ramp = {vdd < 1.14 ? logic_trktop_ramp_slow : vdd > 1.26 ? max(logic_trktop_ramp_typ, logic_trktop_ramp_fast) : logic_trktop_ramp_typ}
.param logic_hi_a_ramp = {vdd < 1.14 ? logic_hi_a_ramp_slow : vdd > 1.26 ? max(logic_hi_a_ramp_typ, logic_hi_a_ramp_fast) : logic_hi_a_ramp_typ}
.param logic_lo_a_ramp = {vdd < 1.14 ? logic_lo_a_ramp_slow : vdd > 1.26 ? max(logic_lo_a_ramp_typ, logic_lo_a_ramp_fast) : logic_lo_a_ramp_typ}
.param logic_hi_b_ramp = {vdd < 1.14 ? logic_hi_b_ramp_slow : vdd > 1.26 ? max(logic_hi_b_ramp_typ, logic_hi_b_ramp_fast) : logic_hi_b_ramp_typ}
.param logic_lo_b_ramp = {vdd < 1.14 ? logic_lo_b_ramp_slow : vdd > 1.26 ? max(logic_lo_b_ramp_typ, logic_lo_b_ramp_fast) : logic_lo_b_ramp_typ}
.param logic_eoc_ramp = {vdd < 1.14 ? logic_eoc_ramp_slow : vdd > 1.26 ? max(logic_eoc_ramp_typ, logic_eoc_ramp_fast) : logic_eoc_ramp_typ}
.param logic_dout_a_ramp = {vdd < 1.14 ? logic_dout_a_ramp_slow : vdd > 1.26 ? max(logic_dout_a_ramp_typ, logic_dout_a_ramp_fast) : logic_dout_a_ramp_typ}
.param logic_dout_b_ramp = {vdd < 1.14 ? logic_dout_b_ramp_slow : vdd > 1.26 ? max(logic_dout_b_ramp_typ, logic_dout_b_ramp_fast) : logic_dout_b_ramp_typ}
