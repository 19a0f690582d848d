Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in. Figures come
from scratch runs on the schematic of the block named, at the corner named.

Bias generator stuck near zero at ss_cold
-----------------------------------------
The first beta multiplier settled at 3.6 nA at ss_cold and 1.5 V, with the start-up device half on.
The start-up device ran from PBIAS to NBIAS, so when it conducted it put the PMOS and NMOS diodes in
series across VIN, and at ss_cold the pair needs about 1.7 V. The PCAS level shift also sat in the
PBIAS branch, which then needed about 1.55 V. PCAS got its own branch and MST's source moved to VSS.
The generator now starts at every corner from a 10 us ramp and from a forced zero state.

Start-up pull-up drew 88 nA at ff_hot
-------------------------------------
A single W=0.42 L=20 pull-up on the start-up node kept drawing 88 nA at ff_hot in steady state. A
longer single device is not possible, because the kit's models stop at L=20 (ngspice reports no
valid model name). Four L=20 devices in series now draw 20 nA at ff_hot.

Bias current spread by mismatch
-------------------------------
With K=4 the bias current had a sigma of 14% over 30 seeds at ss_cold. K=8 brings it to 9%.

Reference buffer rejection of -23 dB at 100 kHz
-----------------------------------------------
The first buffer had a PMOS-cascoded mirror with Cbuffer into the PMOS cascode node. That node
follows VIN, so the compensation path made VREFB follow VIN. The cascodes moved to the NMOS input
side with their gates on VREF, Cbuffer now enters the grounded cascode's source (N2), and the mirror
is uncascoded. The buffer's own rejection at 100 kHz went from -23 dB to about -60 dB at tt.

Buffer cascode out of saturation at ss_cold
-------------------------------------------
With a W=4 output device the input cascode had only 0.099 V of VDS at ss_cold, 1.5 V and 2 uA of
load. Widening the output device to W=10 lowers its VSG, raises X1 and leaves the cascode 0.149 V.

AC analysis after a transient read a 0 V operating point
--------------------------------------------------------
This was a bench fault. Supplies given only as PWL sources have no DC value, so an AC analysis run
after the power-up saw a dead circuit. Every such source now carries a dc value as well.
