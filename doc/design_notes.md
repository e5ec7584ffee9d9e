# Design notes

Failures met while building the first cut, each with its cause and the fix. Figures come from block decks or from `signoff sim` runs on the schematic, as named.

## bias_dac

| Failure | Cause | Fix |
|---|---|---|
| A x4 PMOS booster on the IBIAS input put the DAC 40% high and +-20% across corners | weak-inversion DIBL between mirror devices at unequal drain voltages | booster removed, 0.1 V of rppd source degeneration on every unit, which brought the NMOS chain to about +-5% |
| Wake-up to 10% took 24 ns | 20 uA charging a 3 pF bias bus | shorter units and small MIM kicks driven from the EN edge |
| A 1.2 pF kick overshot the output by 18% and pulled the bus to -0.12 V on the falling edge | kick too large, driven by a minimum inverter | 0.2 pF kick with its own slow-fall driver |
| VCC current was still 3.8 uA 200 ns after EN fell | a floating diode-connected PMOS gate decays only as 1/t | rppd gate bleeds to VCC and falling-edge kicks |
| Top PMOS of each VCC stack sees 1.34 V (tt) to 1.53 V (fast_hot) gate to drain in power-down | the middle node of a two-device stack floats to about VDD, and two oxides cannot hold 2.75 V | open, see the pending list and R2 in the design review |

## cas_bias

| Failure | Cause | Fix |
|---|---|---|
| The bootstrap reference held itself on after EN fell (417 uA in power-down) | no path broke its loop | NMOS switch in its emitter |
| vcas shifted 16 to 47 mV under load | the base current of an npn cascode loaded a high-impedance gate node | lv NMOS cascode |
| That NMOS cascode saw 1.32 to 1.49 V gate to bulk at slow_cold | gate on the 0.7 divider tap | gate moved to the 0.6 tap |
| Start-up stalled near 1.3 V for over 100 ns | the Miller MIM pulled the gate up while the pair was still off | gate MIM and a diode clamp to the 0.6 tap (a clamp to the 0.51 tap conducted in regulation) |
| In a block deck, a CB device with a floating base and a resistive emitter latched in avalanche (vcas 1.4 V, 22 mA) with EN low | open-base avalanche | bench only; the stages' CB bases are never left floating in the macro |

## trim_cmp and controller

| Failure | Cause | Fix |
|---|---|---|
| About 10 mV of StrongARM hysteresis, so 8 uA steps were misread | the set-reset NANDs loaded the latch outputs with a state-dependent capacitance | equal inverter buffers ahead of the set-reset latch |
| Comparator input reached 1.67 V with IREF 0.6 mA above the replica | the clamped summing node through a 0.5 divider, plus strobe kickback | 0.42 divider and 294 fF MIM input filters |
| Inputs kicked to 1.40 V by strobes in power-down | the strobe ran while the inputs were held at VDD | strobe gated by EN |
| Interface supply switch too weak at W = 10 um (vsw 0.15 V above VCC), too leaky at 16 um (gate-drain 1.35 V at slow_cold) | sizing | W = 40 um |
| Timestep too small with IREF applied and EN low | the interface has no path for IREF while off | the production-test sequence keeps PA_ON high until IREF is removed; the cell itself does not accept IREF while EN is low |
| A plain common-base device holding IREF does not fit at VCC 2.25 V | the steering base must sit within about 50 mV of VCC to keep rep near 1.3 to 1.4 V | the IREF pin is the steering collector node, loaded by rppd and clamped by npn diodes |
