Reset port without an input delay
=================================

The reset bound (``set_max_delay -ignore_clock_latency`` with
``set_false_path -hold`` from rst_n) times the path to the synchroniser
from the port with no input delay. ``check_setup`` still warned that
rst_n had no ``set_input_delay``, and the flow bench fails on any
warning of that check.

rst_n now has an input delay of 0 against clk. It only anchors the port,
because the maximum delay replaces the recovery check and the false path
removes the removal check, so the figures did not move (9.990 ns of
setup slack at the slow corner on the reset path).
