* mim_m3_s4_cbc_xax_cbc: written by riolay.build from MimArray(side=4.0, pattern='CBC/XAX/CBC', dummies=True)
.subckt mim_m3_s4_cbc_xax_cbc TA BA TB BB TC BC DUM
XD1 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD2 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD3 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD4 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD5 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD6 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XU1 TC BC sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XU2 TB BB sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XU3 TC BC sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD7 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD8 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD9 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XU4 TA BA sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD10 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD11 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD12 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XU5 TC BC sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XU6 TB BB sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XU7 TC BC sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD13 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD14 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD15 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD16 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD17 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD18 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends mim_m3_s4_cbc_xax_cbc
