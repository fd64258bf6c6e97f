# tgate

The transmission gate is one nfet and one pfet in parallel between A and B, driven by EN and its
complement ENB. Every switch around sbamp uses it: C11's sampling and transfer switches, the
reference capacitor's precharge and polarity switches, C12's and C22's connections, C21's
switches and S1 and S2. There is one size today, the size of sbamp's own switches ([tgate] in
`design/sizing.toml`).

| port | use |
|---|---|
| A, B | the switched nodes |
| EN | nfet gate, high to close |
| ENB | pfet gate, low to close |
| VDD, VSS | pfet and nfet bodies |

| device | W um | L um |
|---|---|---|
| nfet_01v8 | 0.42 | 0.15 |
| pfet_01v8 | 0.84 | 0.15 |

## Bench

`python3 -m arctrim cell tgate` runs `benches/tgate.sp` at the 15 corners. The signal range is
VREFN to VREFP of [bias], 0.18 to 0.58 VDD (0.324 to 1.044 V), which holds the integrators' swing
around VCM (0.38 VDD) as well. The on-resistance is read with B held 1 mV above A, every 0.005
VDD across the range. The injected charge is read with A and B held at one level, at nine levels
across the range, as the charge that flows into B's source while EN falls and then, 3 ns later,
while ENB rises (100 ps edges). Each device's charge is read in its own window, and the figure is
their sum.

The aims come from the integrators. A switch's RC must stay within a tenth of the lvt sbamp's fast
tau of 6.05 ns (doc/study.md, Settling), 0.605 ns, on the capacitor it switches. The injected
charge must stay within the 5 LSB of offset on C11 (65 aC) that the yield and swing studies allow
(doc/study.md, Required gain and Swing).

Run cell-tgate-2026-12-23-0602 (2.7 min on 2 cores shared with other work):

| corner | worst on-resistance kOhm | at V | largest injected charge fC | at V |
|---|---|---|---|---|
| tt_m40 | 125.98 | 0.945 | -0.2343 | 0.324 |
| tt_27 | 28.79 | 0.936 | -0.2419 | 0.324 |
| tt_85 | 16.02 | 0.954 | -0.2455 | 0.324 |
| ss_m40 | 537.42 | 0.927 | -0.2184 | 0.324 |
| ss_27 | 76.68 | 0.900 | -0.2258 | 0.324 |
| ss_85 | 31.36 | 0.900 | -0.2305 | 0.324 |
| ff_m40 | 40.98 | 0.963 | -0.2474 | 0.324 |
| ff_27 | 14.82 | 0.981 | -0.2542 | 0.324 |
| ff_85 | 10.20 | 1.008 | -0.2555 | 0.324 |
| sf_m40 | 129.26 | 1.044 | -0.2583 | 0.324 |
| sf_27 | 28.37 | 1.044 | -0.2663 | 0.324 |
| sf_85 | 15.41 | 1.044 | -0.2718 | 0.324 |
| fs_m40 | 121.50 | 0.837 | -0.2104 | 0.324 |
| fs_27 | 29.55 | 0.837 | -0.2164 | 0.324 |
| fs_85 | 16.87 | 0.855 | -0.2161 | 0.324 |

| use | capacitor fF | aim kOhm | RC at the worst, ns |
|---|---|---|---|
| C11 sampling and transfer | 18.5 | 32.72 | 9.94 |
| reference precharge and polarity | 9.2 | 65.44 | 4.97 |
| C12 and C22 connections | 184.9 | 3.27 | 99.37 |
| C21 sampling and transfer | 74.0 | 8.18 | 39.75 |
| S1 and S2 | 147.9 | 4.09 | 79.50 |

The minimum gate misses every aim. Near the middle of the range both devices are close to their
thresholds, because the narrow nfet's threshold with its source at 0.9 V is about 0.9 V and so is
the pfet's, so the on-resistance peaks at 0.84 to 1.04 V and reaches 537 kOhm at ss -40 C. At VCM
it is 3 to 7 kOhm. The largest charge, -0.27 fC at VREFN (sf 85 C), is four times the aim and
comes from the nfet, whose channel is largest there. A wider regular-Vt gate does not close the
gap (2 and 4 um still peak at 72 kOhm at ss -40 C in a scratch sweep), while lvt devices of
0.42/0.15 and 0.84/0.35 um peak at 20 kOhm there. So no larger size is added until the phase
table of `idsm` says which switches see which levels.

## Hand comparison

At tt 27 C and VCM the step compares the bench with the op of the same deck. The on-resistance is
each device's 1/gds in series with its source and drain squares (the op's nrs and nrd times the
model card's sheet resistance, 655.6 Ohm for the nfet and 1918.8 Ohm for the pfet), the two in
parallel. Each device's charge is half its channel charge, W L Cox (VGS - Vt) with the drawn size,
the model card's oxide and the op's vth, plus its overlap's C V, the op's cgdo times VDD, with
the sign of electrons for the nfet and holes for the pfet.

| figure | bench | hand | hand/bench | bound |
|---|---|---|---|---|
| on-resistance | 6.949 kOhm | 6.963 kOhm | 1.0021 | 0.99 to 1.01 |
| nfet charge as EN falls | -0.2633 fC | -0.2452 fC | 0.931 | 0.8 to 1.1 |
| pfet charge as ENB rises | +0.1306 fC | +0.1119 fC | 0.857 | 0.8 to 1.1 |

The charge's bound is wide because the drawn size and the square law leave out the fringe and
the bias dependence of the overlap, but a factor of 2, a wrong sign or swapped edges fall outside
it. Without the diffusion's squares the on-resistance would read 0.940 of the bench.
