* ==============================================================================
* avel_capunits_dac.spice    two groups of eight MIM units, dummy ring
* ==============================================================================

.subckt avel_capunits_dac TA TB A1 A2 A3 A4 A5 A6 A7 A8 B1 B2 B3 B4 B5 B6 B7 B8 DUM
* group A
XCA1 TA A1 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCA2 TA A2 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCA3 TA A3 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCA4 TA A4 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCA5 TA A5 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCA6 TA A6 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCA7 TA A7 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCA8 TA A8 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
* group B
XCB1 TB B1 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCB2 TB B2 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCB3 TB B3 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCB4 TB B4 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCB5 TB B5 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCB6 TB B6 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCB7 TB B7 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCB8 TB B8 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
* dummy ring, both plates on DUM
XCD1 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD2 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD3 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD4 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD5 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD6 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD7 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD8 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD9 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD10 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD11 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD12 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD13 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD14 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD15 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD16 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD17 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD18 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD19 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCD20 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
.ends avel_capunits_dac
