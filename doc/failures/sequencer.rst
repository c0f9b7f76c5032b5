Sequencer failures
==================

Double clock edges through the input bridge
-------------------------------------------

The first include gave the input adc_bridge separate low and high thresholds
(0.4 and 0.6 of the supply). A clock edge then passed through X, and Verilog
counts both 0 to X and X to 1 as a posedge, so the frame counter stepped
twice on some edges and RESET lasted one cycle instead of two. Both
thresholds are now at half the supply, and the frame came out as in the table
with T_int of exactly 4 us.
