* Lines cut from the sky130A resistor models, Apache 2.0 license
.param   tc1sky130_fd_pr__res_generic_m4=   3.424e-3
.param   tc2sky130_fd_pr__res_generic_m4=  -7.739e-7
.param   tc1sky130_fd_pr__res_generic_m5=   3.500e-3
.param   tc2sky130_fd_pr__res_generic_m5=  -7.500e-7
.model sky130_fd_pr__res_generic_m4 r tc1 = {tc1sky130_fd_pr__res_generic_m4} tc2 = {tc2sky130_fd_pr__res_generic_m4} rsh = {sw_sky130_fd_pr__res_generic_m4_rs} dw = {"-sw_m4_dw/2-m4_dw/2"} tref = 3O
.model sky130_fd_pr__res_generic_m5 r tc1 = {tc1sky130_fd_pr__res_generic_m5} tc2 = {tc2sky130_fd_pr__res_generic_m5} rsh = {sw_sky130_fd_pr__res_generic_m5_rs} dw = {"-sw_m5_dw/2-m5_dw/2"} tref = 30
