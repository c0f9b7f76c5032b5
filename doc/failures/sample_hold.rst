Sample-and-hold design failures
===============================

Held gradient moved while the other axis integrated
---------------------------------------------------

The T-switch midpoint was first clamped to GRAD through a pfet_01v8_lvt. When
the input moved up in hold, the OTA output went to VDD and the lvt pfet half of
the outer switch leaked about 3 nA into the midpoint, and through the clamp
into GRAD. GRAD_H moved 0.85 mV while V integrated a 4:1 gradient, although
the hold node itself stayed put. The midpoint is now clamped to VDD, which
still reverse biases the inner switch, and the shift is below 0.02 mV.

Droop bench read kicks and simulator leakage as droop
-----------------------------------------------------

The first hold bench took the maximum and minimum of GRAD over the whole
millisecond and reported 23 mV at typical and 70 C. That came from the kick
that a reset edge gives GRAD through the OTA input pair when INT jumps from a
rail back to VMID, which settles within 1 us. Between kicks, the hold node
fell 2.4 mV per ms, which matched the 1 pS junction gmin of ngspice at the
inner switch (1.2 pA at 1.16 V, the same at every process corner and for
every device type tried). The bench now reads GRAD at quiet instants and sets
gmin to 1e-15, and the droop is 0.15 mV at typical and 70 C.
