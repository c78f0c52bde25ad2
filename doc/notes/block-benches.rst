Block benches under signoff
===========================

The four block benches in ``benches/blocks`` were written to run by hand
and were brought under ``signoff sim`` for the corner crossings. Three
faults came up on the way.

The c1trim check took the MSB weight as 128 unit cells when it turned the
switch's plate voltage into R_on. The weight is 144 cells, so R_on read
12.5 % high (111.6 instead of 99.2 Ohm at ff_cold). It now uses 144.

The vcm check fed VBP through an ideal buffer to each of its copies
and drove the follower's input from an ideal source, and the rdac check
closed R1 and R2 around an ideal amplifier. Neither may stand between the
macro's blocks. The vcm check now opens the follower loop of the real
reference with a probe, as the stability bench does, and takes the two
injection runs and the output impedance one after the other. The rdac
check measures both arrays against the real VCM reference and computes
1 + R2/R1 from them.

With each plate of C1 fed through 100 Ohm instead of an ideal source, the
first version of the new bench gave negative C_OUT and C_FB (down to -108
and -20 fF). The switches' R_on gives C1's admittance a real part, which
the feed resistors turned into a false capacitance of a few hundred fF.
Each plate's own load is now the current into it less the current that
leaves through the other plate, and the figures agree with the first
bench within 1.3 fF (``signoff sim runs/crossings.toml c1trim_check
--corner ff_cold``, schematic, 2026-12-23).
