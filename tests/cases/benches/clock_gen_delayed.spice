* clock generator stand-in: each output follows PH, or in the test mode the level that CAL gives, through a
* lossless line of its own delay matched at its far end, so the bench reads 150 ps plus that delay, PH's delay
* after CLK. Each output reaches its line through a 1 ps RC, which holds the simulator's time step down across
* the edge. A select's complement moves with the other select. The supply draws vdd^2/supply.
* With stuck at 1, PHI_B stays high outside the test mode. With fault at 1, SELB_B is wrong in the test mode's
* one state with CLK, PH and CAL all high.
.subckt clock_gen CLK PH CAL TM PHI_A PHIB_A PHI_B PHIB_B CPHI_A CPHIB_A CPHI_B CPHIB_B SEL_A SELB_A SEL_B SELB_B
+ VDD VSS
RSUPPLY VDD VSS {supply}
BCAL calibrating VSS V = v(CAL,VSS) / max(v(VDD,VSS), 0.1)
BTRACK_A track_a VSS V = v(TM,VSS) > v(VDD,VSS) / 2 ? v(VDD,VSS) : v(VDD,VSS) - v(PH,VSS)
BTRACK_B track_b VSS V = v(TM,VSS) > v(VDD,VSS) / 2 ? v(VDD,VSS) : (stuck > 0.5 ? v(VDD,VSS) : v(PH,VSS))
BWRONG wrong VSS V = fault > 0.5 && v(TM,VSS) > 0.9 && v(CLK,VSS) > 0.9 && v(PH,VSS) > 0.9 && v(CAL,VSS) > 0.9 ? 1 : 0
BPHI_A phi_a_raw VSS V = v(track_a) * (1 - v(calibrating))
RPHI_A phi_a_raw phi_a_in 1
CPHI_A phi_a_in VSS 1p
TPHI_A phi_a_in VSS phi_a_line VSS Z0=1k TD={delay_phi_a}
RLINE_PHI_A phi_a_line VSS 1k
EPHI_A PHI_A VSS phi_a_line VSS 1
BPHIB_A phib_a_raw VSS V = v(VDD,VSS) - v(track_a) * (1 - v(calibrating))
RPHIB_A phib_a_raw phib_a_in 1
CPHIB_A phib_a_in VSS 1p
TPHIB_A phib_a_in VSS phib_a_line VSS Z0=1k TD={delay_phib_a}
RLINE_PHIB_A phib_a_line VSS 1k
EPHIB_A PHIB_A VSS phib_a_line VSS 1
BPHI_B phi_b_raw VSS V = v(track_b) * (1 - v(calibrating))
RPHI_B phi_b_raw phi_b_in 1
CPHI_B phi_b_in VSS 1p
TPHI_B phi_b_in VSS phi_b_line VSS Z0=1k TD={delay_phi_b}
RLINE_PHI_B phi_b_line VSS 1k
EPHI_B PHI_B VSS phi_b_line VSS 1
BPHIB_B phib_b_raw VSS V = v(VDD,VSS) - v(track_b) * (1 - v(calibrating))
RPHIB_B phib_b_raw phib_b_in 1
CPHIB_B phib_b_in VSS 1p
TPHIB_B phib_b_in VSS phib_b_line VSS Z0=1k TD={delay_phib_b}
RLINE_PHIB_B phib_b_line VSS 1k
EPHIB_B PHIB_B VSS phib_b_line VSS 1
BCPHI_A cphi_a_raw VSS V = v(track_a) * v(calibrating)
RCPHI_A cphi_a_raw cphi_a_in 1
CCPHI_A cphi_a_in VSS 1p
TCPHI_A cphi_a_in VSS cphi_a_line VSS Z0=1k TD={delay_cphi_a}
RLINE_CPHI_A cphi_a_line VSS 1k
ECPHI_A CPHI_A VSS cphi_a_line VSS 1
BCPHIB_A cphib_a_raw VSS V = v(VDD,VSS) - v(track_a) * v(calibrating)
RCPHIB_A cphib_a_raw cphib_a_in 1
CCPHIB_A cphib_a_in VSS 1p
TCPHIB_A cphib_a_in VSS cphib_a_line VSS Z0=1k TD={delay_cphib_a}
RLINE_CPHIB_A cphib_a_line VSS 1k
ECPHIB_A CPHIB_A VSS cphib_a_line VSS 1
BCPHI_B cphi_b_raw VSS V = v(track_b) * v(calibrating)
RCPHI_B cphi_b_raw cphi_b_in 1
CCPHI_B cphi_b_in VSS 1p
TCPHI_B cphi_b_in VSS cphi_b_line VSS Z0=1k TD={delay_cphi_b}
RLINE_CPHI_B cphi_b_line VSS 1k
ECPHI_B CPHI_B VSS cphi_b_line VSS 1
BCPHIB_B cphib_b_raw VSS V = v(VDD,VSS) - v(track_b) * v(calibrating)
RCPHIB_B cphib_b_raw cphib_b_in 1
CCPHIB_B cphib_b_in VSS 1p
TCPHIB_B cphib_b_in VSS cphib_b_line VSS Z0=1k TD={delay_cphib_b}
RLINE_CPHIB_B cphib_b_line VSS 1k
ECPHIB_B CPHIB_B VSS cphib_b_line VSS 1
BSEL_A sel_a_raw VSS V = v(PH,VSS)
RSEL_A sel_a_raw sel_a_in 1
CSEL_A sel_a_in VSS 1p
TSEL_A sel_a_in VSS sel_a_line VSS Z0=1k TD={delay_sel_a}
RLINE_SEL_A sel_a_line VSS 1k
ESEL_A SEL_A VSS sel_a_line VSS 1
BSELB_A selb_a_raw VSS V = v(VDD,VSS) - v(PH,VSS)
RSELB_A selb_a_raw selb_a_in 1
CSELB_A selb_a_in VSS 1p
TSELB_A selb_a_in VSS selb_a_line VSS Z0=1k TD={delay_sel_b}
RLINE_SELB_A selb_a_line VSS 1k
ESELB_A SELB_A VSS selb_a_line VSS 1
BSEL_B sel_b_raw VSS V = v(VDD,VSS) - v(PH,VSS)
RSEL_B sel_b_raw sel_b_in 1
CSEL_B sel_b_in VSS 1p
TSEL_B sel_b_in VSS sel_b_line VSS Z0=1k TD={delay_sel_b}
RLINE_SEL_B sel_b_line VSS 1k
ESEL_B SEL_B VSS sel_b_line VSS 1
BSELB_B selb_b_raw VSS V = v(wrong) > 0.5 ? v(VDD,VSS) - v(PH,VSS) : v(PH,VSS)
RSELB_B selb_b_raw selb_b_in 1
CSELB_B selb_b_in VSS 1p
TSELB_B selb_b_in VSS selb_b_line VSS Z0=1k TD={delay_sel_a}
RLINE_SELB_B selb_b_line VSS 1k
ESELB_B SELB_B VSS selb_b_line VSS 1
.ends
