* qsram9t: 9T quasi-static RAM cell, header M9 gated by WWLB
.subckt qsram9t VDD VSS WWL WWLB RWL WBL WBLB RBL
XM1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w={{ M1.w }} l={{ M1.l }}
XM2 Q WWL WBL VSS sky130_fd_pr__nfet_01v8 w={{ M2.w }} l={{ M2.l }}
XM3 Q QB VV VDD sky130_fd_pr__pfet_01v8 w={{ M3.w }} l={{ M3.l }}
XM4 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w={{ M4.w }} l={{ M4.l }}
XM5 QB WWL WBLB VSS sky130_fd_pr__nfet_01v8 w={{ M5.w }} l={{ M5.l }}
XM6 QB Q VV VDD sky130_fd_pr__pfet_01v8 w={{ M6.w }} l={{ M6.l }}
XM7 RN QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={{ M7.w }} l={{ M7.l }}
XM8 RBL RWL RN VSS sky130_fd_pr__nfet_01v8 w={{ M8.w }} l={{ M8.l }}
XM9 VV WWLB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={{ M9.w }} l={{ M9.l }}
.ends qsram9t
