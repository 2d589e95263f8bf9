* sram8t_same: the 8T circuit with M1 to M8 at the sizes of qsram9t
.subckt sram8t_same VDD VSS WWL RWL WBL WBLB RBL
XM1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w={{ M1.w }} l={{ M1.l }}
XM2 Q WWL WBL VSS sky130_fd_pr__nfet_01v8 w={{ M2.w }} l={{ M2.l }}
XM3 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w={{ M3.w }} l={{ M3.l }}
XM4 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w={{ M4.w }} l={{ M4.l }}
XM5 QB WWL WBLB VSS sky130_fd_pr__nfet_01v8 w={{ M5.w }} l={{ M5.l }}
XM6 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w={{ M6.w }} l={{ M6.l }}
XM7 RN QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={{ M7.w }} l={{ M7.l }}
XM8 RBL RWL RN VSS sky130_fd_pr__nfet_01v8 w={{ M8.w }} l={{ M8.l }}
.ends sram8t_same
