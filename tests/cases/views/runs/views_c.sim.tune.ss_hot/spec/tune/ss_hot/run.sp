* run at ss_hot
.include cells.spice
xdut vdd 0 d_ip g_ip qvco_core
.end
