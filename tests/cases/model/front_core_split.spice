* front_core, extracted by Magic
.subckt front_core BFP B1P B2P B3P BFN B1N B2N B3N OUTP OUTN VREFP VREFN VCM IBIAS
X21 sn B2N sky130_fd_pr__cap_mim_m3_1 l=5.5 w=11
X23 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=5.5 w=11
X56 sn BFN sky130_fd_pr__cap_mim_m3_1 l=5.5 w=11
X81 sp B3P sky130_fd_pr__cap_mim_m3_1 l=5.5 w=11
X82 sp B3P sky130_fd_pr__cap_mim_m3_1 l=5.5 w=11
X118 OUTP xota_cmc sky130_fd_pr__cap_mim_m3_1 l=4.4 w=8.8
X131 sp BFP sky130_fd_pr__cap_mim_m3_1 l=5.5 w=11
X132 sp BFP sky130_fd_pr__cap_mim_m3_1 l=5.5 w=11
X140 sp B1P sky130_fd_pr__cap_mim_m3_1 l=5.5 w=11
X141 sp B1P sky130_fd_pr__cap_mim_m3_1 l=5.5 w=11
X142 SP B2P sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
X143 SP B2P sky130_fd_pr__cap_mim_m3_1 W=11 L=5.5
X5 OUTN PH1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 sp B1P 4.69e-18
.ends
