# Design notes

Each entry is a design failure met while building the macro, with its cause and the fix that is now in the netlists or testbenches.

## PMOS unit out of weak inversion

A unit of W·L 300 µm² at W/L between 12 and 133 read a gm/ID of 17 to 20 /V at 250 nA in a DC sweep at tt, only 0.65 to 0.71 of its value at a hundredth of the current. The pfet_01v8 card leaves weak inversion at a far lower current density than its slope factor suggests. The unit is now W 480 µm and L 0.75 µm (W/L 640), built from two instances of W 240 µm, and the function testbench reads a ratio of 0.83 at tt.

## MN2 in its linear region

With the first NC stack, MN1's drain sat at 96 mV, and since MN2's source is RT (64 mV at tt) MN2 had only about 33 mV across it. In weak inversion that is below 4·UT, so the output was 6% low and followed the NMOS drain voltage. The long device at the foot of the NC stack was lengthened (W/L 1/32), which holds MN1's drain near 0.2 V at tt and leaves MN2 about 0.14 V.

## First start-up stuck in the zero state

The first start-up compared the replica leg against a small MN1 copy on a high-impedance node. At power-up the replica cascode's drain junction, tied to the n-well at VDD, lifted that node to about 1.2 V, so the start-up read a running core while every output carried 37 pA (function testbench at tt). The replica current now feeds an NMOS diode that is copied onto an enable node held high by a long PMOS pull-up, so the zero state always reads as "start".

## Function testbench pitfalls

ngspice's `min()` takes a single vector, and an `op` run after a transient leaves the transient's vectors behind in another plot. The testbench now finds the smallest output with plain comparisons and carries values into the gm/ID operating points as control variables. A port of `gistral_core` takes the name of the top's net, so V(RT) is read as `v(xdut.rt)`.
