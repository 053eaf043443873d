* Lines cut from the sky130A resistor parameters, Apache 2.0 license
.param sw_sky130_fd_pr__res_generic_m5_rs = {0.0275+corner_factor*0.0}
