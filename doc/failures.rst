Design failures
===============

Each entry is a failure met while designing, with its cause and the fix now in the design.

DAC1 full scale read from the DAC ground
   The loop benches first took full scale from a sense source in DAC1's ground. During
   the transient it read 2.39 uA against 2.08 uA at the operating point, because each
   switching unit also passes its source pull-up and switch current to ground.
   Fix: the sense sources sit in DAC1's two output lines, so only the current taken from
   INT1's input nodes is counted.

INT2's flip diode squeezed its cascode at ss_cold
   With a 20/1 um PMOS the flip diode sat at 0.47 V at ss, 1.62 V, -20 C, below the
   source of the p-side output cascode, which left the output device in triode and the
   two output paths unequal. Fix: a 40/0.5 um PMOS, which holds the node at 0.57 V there.

Gain read from an operating point hides an over-cancelled pair
   With the cross-coupled pair 10% wider than the diode, int1's .ac gain still read
   26.3 dB and the step sign was right, while the voltage-forced sweep gave -0.71 uS.
   The operating point had settled in a state where the positive feedback looks stable.
   Fix: g_in is taken only from the voltage-forced sweep, and this case is kept as the
   planted fault int1_overcancel.

Start-up bench started from its own nodeset
   The first start-up transient used ``tran uic`` with ``.nodeset`` on the reference, and
   ngspice began the transient from the nodeset values, so even a disabled start-up looked
   live at t = 0. Fix: the live state comes from a separate operating point, and the
   transient starts from ``.ic`` zeros on the same nodes.

DAC unit switched at the current device's source settled slowly
   With the switch in the source of the W = 1, L = 20 um current device, every turn-on had to
   rebuild about 20 fC of channel charge, and turn-off left a subthreshold tail. The unit took
   38 to 63 ns to settle to 1%, against a 20 ns target. Fix: the current device stays on and
   the switches sit at the sources of the two cascodes, whose off source is pulled up to cut
   them off. The unit now settles in 6.6 to 10.3 ns.

Trapezoidal integration gave a false tail in the DAC bench
   The ammeter currents showed a slow tail after the switched nodes stepped, which went away
   with Gear integration. Fix: the dac bench runs with ``method=gear``.

Start-up pull-up drew current all the time
   The reference's start-up pull-up, with its gate on ground, drew 0.5 to 0.85 uA in normal
   operation. Fix: two long PMOS in series with their gates on the DAC gate line, which turn
   off once the core runs (0.2 nA at tt).

INT1's input nodes made start-up slow
   After a late core start, 4 uA into INT1's 54 pF input nodes gave t90 of 23 to 29 us.
   Fix: a timed boost of four extra sink units on INT1's bias line for about 7 us, switched
   off by a timer on the start-up node. The worst t90 is now 17.7 us.

Cascode gate line too high
   vcas_n from a single 0.42/20 um diode sat at 1.22 to 1.43 V and squeezed the cascode
   drains. Fix: a replica cascode over res_high_po, 1.16 to 1.31 V over the corners.

First comparator tripped 2.9 uA off centre
   Only the first inverter matched the diode pair, so the second inverter's trip point sat
   0.4 V away and the comparator tripped near +2.9 uA, more than INT2's whole output swing.
   The loop was then close to saturated. Fix: every stage copies the pair's devices.

Loop SNDR below the row
   loop_tone gives 45.1 to 50.9 dB at tt over runs, against 56 dB. Two causes are seen, and
   neither is mended yet.

   - A second harmonic at -60 dBFS (-53 dBc) set the figure in an earlier 50.9 dB run, where
     the in-band floor was otherwise -85 to -95 dBFS and shaped at 40 dB a decade. Driving the
     tone differentially, with no common-mode input, lowers it only to -63 dBFS, and ideal DAC
     sinks in the same loop still show it, so it comes from neither. Its source is not found.
   - The kit flip-flop sometimes samples the comparator output mid-swing. In a 2,000-period
     run with 2 ns steps, one bit edge came 436 ns after its clock edge, after a comparator
     crossing 0.77 ns before the edge. The shortened DAC pulse is an unshaped error of most of
     a step. Runs with such events fall to 45.1 dB (the CI run, whose flat floor sits near
     -65 dBFS), 45.7 dB (differential tone), and lower with tighter simulator tolerances. The noiseless transient holds a balanced latch far longer than
     silicon would, but the event is real in kind.

   Still open and listed in signoff/pending.

The modulator's operating point is a latched INT1
   ngspice solves the whole loop's operating point with INT1's pair latched (in_p at 1.18 V,
   in_n at 0.2 V at tt), a second DC solution that the cross-coupled pair allows at large
   signal. DAC1's side on the low node is then out of compliance, so full scale at the
   operating point reads 1.85 uA against 1.99 uA in the running loop. The running loop leaves
   that state within its 300 settling periods (the loop benches' means and full scale come
   from the settled record). Not mended yet: the loop has no check that it always leaves the
   latched state, and the tone's amplitude is still set from the operating point's full
   scale, which puts the tone at -6.7 dBFS instead of -6 dBFS.

Bitstream read at the clock's falling edge
   The loop benches first read dout at k T, where the clock's falling edge also fell. In
   mismatch sample 6 at tt the flip-flop disturbed Q at that edge, and the read bitstream had a
   mean of +28.8% FS while DAC1's own p and n currents, averaged over the same record, were
   balanced (0.921 and 0.932 uA). Fix: the clock's rising edges are at (k + 0.25) T and its
   falling edges at (k + 0.75) T, so dout is read a quarter period from either edge.

Flip-flop metastability in the loop
   With the read moved, the same sample 6 shows one dout sample still at 1.29 V a quarter period
   after its clock edge: the kit flip-flop sampled the comparator output mid-swing and had not
   resolved. A noiseless transient holds a balanced latch far longer than silicon would, but the
   event is real in kind and costs most of a DAC step each time. Not mended yet.
   A second flip-flop on the inverted clock was tried (a kit clkinv_1 and a second dfxtp_1).
   It read mismatch samples 1 to 6 of loop_zero within -0.49% and +0.87% FS, sample 6
   included, but loop_tone at tt fell to 34.1 dB, far below the 59.5 dB that a Python run
   of the ideal continuous-time loop gives with half a period of added delay. It is not
   adopted. A stronger comparator output inverter (0.42/0.15 and 1/0.15 um), for faster edges
   at the flip-flop's D pin, was tried too: mismatch sample 3 then left a dout sample at 0.44 V
   and loop_tone gave 41.8 dB, so it is not adopted either. A clocked regenerative latch ahead
   of the flip-flop, which resolves within a few ns without adding half a period, is the next
   candidate.
