* sense_amp_behavioural: test stand-in for sense_amp with a set input offset, and a latch that can be kept undecided
.subckt sense_amp VDD VSS RBL VREF PREB SAE OUT OUTB offset=0 undecided=0

* reference line, following VREF while PREB is low and held once PREB is high
bhalf half VSS v=0.5*v(VDD,VSS)
sref VREF REF half PREB reference_switch
cref REF VSS 10f

* The switch is on at 10 kohm, since 10 ohm into 10 fF stopped the transient with a timestep too small.
.model reference_switch sw vt=0 vh=0 ron=10k roff=1e15

* decision
* RBL is read only by the expression below, so the stand-in does not load the column.
bdecision decision VSS v=u(v(RBL)-v(REF)+offset)
bfired fired VSS v=(1-undecided)*u(v(SAE,VSS)-0.5*v(VDD,VSS))
bout OUT VSS v=v(VDD,VSS)*(1-v(fired)*(1-v(decision)))
boutb OUTB VSS v=v(VDD,VSS)*(1-v(fired)*v(decision))
.ends sense_amp
