* sense_amp: StrongARM latch comparing RBL with the reference line REF, clocked by SAE
.subckt sense_amp VDD VSS RBL VREF PREB SAE OUT OUTB

* input pair and tail
XM1 DRBL RBL TAIL VSS sky130_fd_pr__nfet_01v8_lvt w={{ M1.w }} l={{ M1.l }}
XM2 DREF REF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w={{ M2.w }} l={{ M2.l }}
XM3 TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w={{ M3.w }} l={{ M3.l }}

* cross-coupled latch
XM4 LRBL LREF DRBL VSS sky130_fd_pr__nfet_01v8_lvt w={{ M4.w }} l={{ M4.l }}
XM5 LREF LRBL DREF VSS sky130_fd_pr__nfet_01v8_lvt w={{ M5.w }} l={{ M5.l }}
XM6 LRBL LREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w={{ M6.w }} l={{ M6.l }}
XM7 LREF LRBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w={{ M7.w }} l={{ M7.l }}

* reset while SAE is low
XM8 LRBL SAE VDD VDD sky130_fd_pr__pfet_01v8 w={{ M8.w }} l={{ M8.l }}
XM9 LREF SAE VDD VDD sky130_fd_pr__pfet_01v8 w={{ M9.w }} l={{ M9.l }}
XM10 DRBL SAE VDD VDD sky130_fd_pr__pfet_01v8 w={{ M10.w }} l={{ M10.l }}
XM11 DREF SAE VDD VDD sky130_fd_pr__pfet_01v8 w={{ M11.w }} l={{ M11.l }}

* output buffers, so that OUT and OUTB reset high with the latch
XM12 BRBL LRBL VSS VSS sky130_fd_pr__nfet_01v8 w={{ M12.w }} l={{ M12.l }}
XM13 BRBL LRBL VDD VDD sky130_fd_pr__pfet_01v8 w={{ M13.w }} l={{ M13.l }}
XM14 OUTB BRBL VSS VSS sky130_fd_pr__nfet_01v8 w={{ M14.w }} l={{ M14.l }}
XM15 OUTB BRBL VDD VDD sky130_fd_pr__pfet_01v8 w={{ M15.w }} l={{ M15.l }}
XM16 BREF LREF VSS VSS sky130_fd_pr__nfet_01v8 w={{ M16.w }} l={{ M16.l }}
XM17 BREF LREF VDD VDD sky130_fd_pr__pfet_01v8 w={{ M17.w }} l={{ M17.l }}
XM18 OUT BREF VSS VSS sky130_fd_pr__nfet_01v8 w={{ M18.w }} l={{ M18.l }}
XM19 OUT BREF VDD VDD sky130_fd_pr__pfet_01v8 w={{ M19.w }} l={{ M19.l }}

* reference line, precharged to VREF with RBL, in a well of its own tied to VREF, and loaded by off devices of
* the cell's read kind to match the column's RBL
XM20 REF PREB VREF VREF sky130_fd_pr__pfet_01v8 w={{ M20.w }} l={{ M20.l }}
XM21 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w={{ M21.w }} l={{ M21.l }}
.ends sense_amp
