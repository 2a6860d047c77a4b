Design notes
============

Each failure met while the first cut was built is kept here with its cause and fix. Figures
come from the schematic unless a note says otherwise, and each names the run that made it.

Read stack leakage
------------------

A read stack of two 0.3/0.4 um devices meets its matching target, but at ff 85 C and 1.32 V it
leaks 4.9 nA with its storage device on (a single-point ngspice ``op`` of the stack). With every
cell at QB high that is 1.25 uA for the array, and the reference column adds 0.63 uA, which
leaves nothing of the 2 uA standby limit for the latches. The access device moved to minimum
length, where the kit's halo implant gives the lowest off current (1.9 nA/um), and the storage
device carries the matching with its length.

Bitline too fast for the sense path
-----------------------------------

With a 0.5/0.5 um storage device the read stack sinks about 70 uA at tt 1.2 V, and a data
bitline falls 0.54 V in 240 ps. The replica trip and two buffers take more than 100 ps, so the
differential at ISO came out near 450 mV at tt 1.2 V (first whole-macro transient without the
control). The storage device was lengthened to 0.4/1.2 um, which halves the current and
improves matching (sigma(I)/I 3.2 % at ss -20 C 0.9 V, 150 stacks in one netlist with
``mos_ss_mismatch``, seed 7).

Replica sense gate loading RBLR
-------------------------------

The first timing block sensed RBLR with the large NAND that drives every isolation gate, so
RBLR carried about 10 fF more than a data bitline and tripped late, and all sixteen replica
access gates on RWLR coupled RBLR up by 130 mV as the wordline rose. RBLR is now sensed by a
small inverter with a wide pmos, followed by two buffers. Only the two conducting replica
stacks are gated by RWLR, and a gate-only device loads RWLR like a data row.

Sense enable glitch at the rising clock edge
--------------------------------------------

ISO stays high through the low phase, because RBLR's trip holds it. With SAE gated by ISO and
CLK, every rising clock edge fired the sense amplifiers for one gate delay on stale inputs,
which could rewrite the output latches in a cycle without a read. SAE is now gated by PCHB,
which stays low until the lines are released in a read cycle and falls with CLK.

Write trip below its limit
--------------------------

With pull-downs of 0.6/0.13 um, access devices of 0.4/0.13 um and pull-ups of 0.2/0.3 um, the
write trip at ss -20 C 0.9 V was 182 mV and 148 mV with sigmas of 17 mV and 14 mV (``signoff
sim signoff/helda.toml wtrip --corner ss --samples 10 --at vdd=0.9``), so mean less five sigma
fell below 100 mV on both sides. Wider pull-ups made it worse, because the trip is set by the
access device against the pull-up. The pull-ups are now 0.15/1.0 um and the access devices
0.6/0.13 um, which gave 227 mV and 193 mV with sigmas of 14 mV and 11 mV in the same run. The
pull-downs grew to 0.8 um so that a cell still holds with both write bitlines high and its
write wordline on, which the write trip bench passes through at the start of each ramp.

Operating point with initial conditions
---------------------------------------

With ``.ic`` on both Q and QB of all 256 cells, the first transient point of the macro needed
dynamic gmin stepping and took about 200 s of CPU before any time step. With ``.ic`` on Q
alone the latch sets QB, and the same point converged directly. Every deck now gives Q and the
SR latches their initial conditions and leaves QB free.
