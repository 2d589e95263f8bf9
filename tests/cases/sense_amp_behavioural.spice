* sense_amp_behavioural: test stand-in for sense_amp with a set input offset and latch imbalance, whose outputs can be kept undecided or part-way and whose transient can be stopped
.subckt sense_amp VDD VSS RBL VREF PREB SAE OUT OUTB offset=0 undecided=0 gain=4 power=1 high=1 low=0 halt=0

* reference line, following VREF while PREB is low and held once PREB is high
bhalf half VSS v=0.5*v(VDD,VSS)
sref VREF REF half PREB reference_switch
cref REF VSS 10f

* The switch is on at 10 kohm, since 10 ohm into 10 fF stopped the transient with a timestep too small.
.model reference_switch sw vt=0 vh=0 ron=10k roff=1e15

* RBL is loaded with 14.3 fF, the capacitor that stood for the other 15 cells before the bench held them, since
* the bench's cells are schematics in these tests and carry no wiring. It is otherwise read only by the
* expressions below.
crbl RBL VSS 14.3f

* decision
binput input VSS v=v(RBL)-v(REF)+offset
bdecision decision VSS v=u(v(input))
bfired fired VSS v=(1-undecided)*u(v(SAE,VSS)-0.5*v(VDD,VSS))

* Once SAE is high, the latch imbalance, LREF less LRBL, is the input difference raised to a set power with its
* sign kept, scaled so that 10 mV gives the gain times 10 mV, and held within VDD as the rails hold a latch.
bimbalance imbalance VSS v=v(fired)*max(-v(VDD,VSS), min(v(VDD,VSS), gain*0.01*sgn(v(input))*pow(abs(v(input))/0.01, power)))
blref LREF VSS v=0.5*v(VDD,VSS)+0.5*v(imbalance)
blrbl LRBL VSS v=0.5*v(VDD,VSS)-0.5*v(imbalance)

* outputs, both high until the latch fires, then the winner at high and the other at low, as fractions of VDD
bout OUT VSS v=v(VDD,VSS)*(1-v(fired)+v(fired)*(low+(high-low)*v(decision)))
boutb OUTB VSS v=v(VDD,VSS)*(1-v(fired)+v(fired)*(high-(high-low)*v(decision)))

* A halt time above zero drives a node to the square root of a negative number from then on, which stops the
* transient there.
bhalt stopped VSS v=halt > 0 && time > halt ? sqrt(-1) : 0
rhalt stopped VSS 1k
.ends sense_amp
