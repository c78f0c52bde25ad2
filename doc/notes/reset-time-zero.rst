Unknown trim outputs with no clock
==================================

With RST_N low from time zero and CLK held low, every output of
trim_sar stayed unknown in Icarus, and in the whole circuit TRIM read
00000 instead of its reset code 10000. d_cosim sets the inputs of the
Icarus model to 0 before any procedure runs, so the reset flops never
saw a falling edge on rst_n, and without a clock edge nothing else
cleared them. The reset test counted 825 unknown output samples (all 15
outputs over the 55 us before the first clock edge), and the noclock
bench printed ``trim_code = 0`` (``signoff sim`` of the sar bench, and
of the noclock bench at tt).

The flops now see the port through an always_comb copy. The language
runs always_comb once at time zero after every procedure has started,
so the flops see rst_n go from unknown to 0 and reset on its level, as
real flops do. Yosys keeps a wire, and the synthesised netlist has the
same 84 cells. The reset test now counts no unknown, the noclock bench
prints ``trim_code = 16`` and ``cal_done = 0`` at all four corners, and
the calibration bench at tt still ends at code 13 in 0.535 ms.
