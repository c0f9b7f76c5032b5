Testbench failures
==================

Co-simulated clock made every run slow
--------------------------------------

The first frame bench ran the sequencer from a free-running 1 MHz analog clock.
Every clock edge is a breakpoint, and ngspice needs about fifteen short steps to
grow its step again after each one, so a quiet microsecond cost thirty steps and
the frame run took about fifteen minutes. The bench clock now runs only in bursts
around reset and around each frame (the RUN input of the sequencer include), and
drops to 1 Hz in between. The frame run at typical now takes a few minutes.

Clock made inside Icarus asked it to go back in time
----------------------------------------------------

A clock made by a delay loop inside the Verilog is invisible to ngspice until
Icarus reports an output. When the analog step that contains such an output is
rejected, ngspice retries at an earlier time, which Icarus cannot reach, and the
co-simulation shim prints "time reversal" errors at the falls of RESET. The clock
is now an XSPICE oscillator gated by RUN, ramped into an analog edge by a bridge,
so ngspice steps finely across each edge and no reversal has been seen since.

Power-up stall at 2.5 nA
------------------------

With the photocurrent present from time zero and VDD ramping from 0 V, the
photodiode node went 0.27 V below ground while the feedback device was still
off, and at 2.5 nA the time step collapsed near VDD = 0.22 V, so the run never
finished. The bench photocurrents now rise with the supply over the first 5 us.
