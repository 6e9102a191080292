* qvco_core, extracted by Magic
.subckt qvco_core vdd vss d_ip d_in
.ends qvco_core
