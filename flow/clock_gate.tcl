# Yosys, after elaboration: the gate instance is mapped before flattening spreads its latch

# slang names each elaborated module after its instance (cal_clock_gate$cal_ctrl.gate)
foreach module [tee -q -s result.string select -list-mod cal_clock_gate*] {
  chtype -map $module cal_clock_gate
}

techmap -map $::env(CAL_FLOW_DIR)/clock_gate_map.v
select -assert-none t:cal_clock_gate*
select -assert-count 1 t:sg13g2_lgcp_1
