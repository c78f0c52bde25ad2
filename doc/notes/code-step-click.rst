Click on a code change
======================

A one-step code change under no signal moved OUT by 18.8 mV in the
first release (k 0 to 1, ff_hot). Scratch decks of the preamp's blocks
at tt, schematic, with the bias code, the R1 and R2 code and the R_s
code on separate lines, located the mechanism. Each figure is the
largest excursion of OUT against VCM after the 0 to 1 step, against
0.63 mV before it.

===========================================================  ===========
Run                                                          Excursion
===========================================================  ===========
Everything switched at once                                  +23.3 mV
R1 and R2 alone                                              +0.5 mV
Bias alone, R_s held                                         +15 mV
Bias and R_s, R1 and R2 held, VBP filtered                   +10.5 mV
Bias alone with VBP filtered                                 +1.4 mV
===========================================================  ===========

Two mechanisms remain once the offset no longer depends on the code.
VBP settles within 2 to 3 us, so stage 2's load current steps ahead of
the first stage, which must recharge Cc to move stage 2's gate. R_s then
switches in nanoseconds while the mirror's current and gate follow VBP,
so I x R_s and the mirror's diode node jump by up to half of 0.21 V, and
the mirror's output side (y) follows them only through the loop.

VBP is now filtered by 2 MOhm into 25 pF (idac), which slews the bias
over some 50 us. With 10 MOhm and the gates alone the drains' share of
VBP's capacitance cost 10 dB of supply rejection at 1 kHz at the top
code. The filter halved the step bench's figures at tt, schematic:
from 3.3 to 24.7 mV to 1.7 to 14.1 mV (0 to 1 and back: 10.4 and 14.1
mV, 7 to 8: 2.2 mV, 14 to 15: 1.8 mV). The largest part left is a spike
of about 2 us as R_s switches.

Two further attempts did not reach 1 mV and were not kept. Stage 2's
load on its own filtered line, with the tails and R_s switching at once,
left a spike of +7.5 and -6.0 mV. Tails built from 16 slices switched
beside the R_s legs, from a fixed unit bias, left +6.5 and -5.1 mV from
the slices' switching charge. Removing the spike needs I x R_s to stay
put through the switching instant, for example a degeneration that
follows the mirror's current continuously, so the row code_step stays in
signoff/pending with its best figure.
