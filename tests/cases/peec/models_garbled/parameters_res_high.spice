* Lines cut from the sky130A resistor parameters, Apache 2.0 license
.param sw_sky130_fd_pr__res_generic_m4_rs = {0.046+corner_factor*0.006999999999999999} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m5_rs = {0.0275+corner_factor*0.0045000000000000005}
