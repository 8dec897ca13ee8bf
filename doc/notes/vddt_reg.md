# Timing rail regulator

`vddt_reg` makes VDDT, the rail of every gate between CLK and OUT, from the string reference.
VDDT sits near 1.45 V at every corner and does not follow VDD, so the timing gates see neither
the supply's DC level nor most of its ripple, and their own load current no longer moves the
rail through a source resistance. It replaces the RC filter of the first circuits (about
0.8 kOhm and 49 pF from VDD), which passed 10 MHz ripple 9.5 dB down and turned a 9 uA change of
the gates' current with the code into 6.8 mV of rail shift at ss.

## Circuit

| Part | Devices | Job |
|---|---|---|
| pass device | `XMPASS`, pfet_01v8 W = 80 um, L = 0.35 um | standard-Vt, so it leaks nothing worth counting in power-down at ff |
| output capacitor | 17 MOS capacitors of 30 um by 10 um and five 30 um MIM squares, about 49 pF | the old filter's decoupling, now the loop's dominant pole |
| feedback divider | 16 res_high_po units (5 over 11), 362 kOhm, with 32 fF across the top five | VDDT = 1.45 x VREF at 4 uA |
| error amplifier | low-Vt NMOS pair on VREF and the divider tap, 1:1 low-Vt PMOS mirror, 50 kOhm load to a replica level | draws no current from VREF |
| gate drive | low-Vt NMOS follower from VDD with a 7 uA sink | moves the pass gate with VDD |
| replica | `ib_reg` through a copy of the pass device and of the follower | sets the amplifier's output level where the pass gate needs it at every corner |
| tail and bias | NMOS bias chain, Widlar tail of 24 units on about 4 kOhm | about 15 uA at tt |
| power-down | pull-ups on the PMOS gates, pull-downs on the NMOS bias and on VDDT | the rail sits at VSS while EN is low |

The loop is dominant at the output. The error amplifier's pole at its 50 kOhm load and the
follower's pole at the pass gate lie well above the crossover at the average load, so the
49 pF gives the loop its single pole and supplies the gates' switching current within a
cycle. The pass gate follows VDD through the follower and the replica, so a ripple on VDD moves
the gate and the source together and the pass current hardly changes.

The bias current `ib_reg` is a fourth 10 uA sink of the bias block.

## Figures

From `rail_loop` (`signoff sim`, schematic). The load is the phase generator's rail switch with
the 9.5 pF behind it and the comparator's header, with a DC current drawn behind the switch.
The loop is opened at the pass gate with two copies of the regulator for each load: one closed,
with a current into VDDT, gives the path from VDDT to the gate, and in the other the gate is held
through 1 F from an AC source, which gives the path back. A Blackman check of the same loop
(output impedance with the gate held, against the closed loop) agreed within 0.01 degrees at
tt and 250 uA.

| Figure | tt | ss | ff |
|---|---|---|---|
| phase margin, worse of 20 and 250 uA (row `rail_stability`, at least 60 deg) | 63.2 deg | 63.7 deg | 67.4 deg |
| VDDT against VDD at 10 MHz, 130 uA (row `rail_rejection`, at most -20 dB) | -38.6 dB | -35.5 dB | -37.5 dB |
| crossover at 20, 130 and 250 uA | 4.1, 20.8, 32.8 MHz | 5.3, 22.7, 33.0 MHz | 2.3, 16.4, 28.2 MHz |
| output resistance at 10 kHz, 130 uA | 130 Ohm | 115 Ohm | 168 Ohm |
| VDDT at 130, 20 and 250 uA | 1.447, 1.475, 1.435 V | 1.451, 1.473, 1.440 V | 1.443, 1.484, 1.428 V |
| own current with `ib_reg` | 39.0 uA | 34.9 uA | 43.7 uA |
| settling to 0.2 mV after the bias has arrived | 61 ns | 81 ns | 78 ns |

Scratch runs of the regulator alone gave a power-down current of 0.05, 0.04 and 0.88 nA at tt,
ss and ff, and at the crossings of the corners 70.2 degrees, -30.7 dB and 172 Ohm at ff with
1.62 V, and 61.5 degrees at ss with 1.98 V.

At ff the output resistance is 168 Ohm and the crossover at the average load 16.4 MHz, a little
off the 150 Ohm and 20 MHz the plan aims at. More gain in the first stage brings them in at ff,
but then the phase margin at tt and ss falls under 60 degrees, because the pass device's gm at
105 C and the resistor-set pole move apart over the corners. The load's own code dependence is
held small instead (the phase generator and comparator notes).

At light load the loop is slow: at 20 uA it crosses at 2 to 5 MHz, and VDDT sits 27 to 41 mV
higher than at 130 uA. This sets how a whole-circuit run leaves its operating point, where the
timing gates draw no switching current and VDDT starts about 57 mV above its loaded level. Once
the clock runs, the rail comes down by about 10 mV a cycle at first, and it is within 0.1 mV of
its loaded level after about 12 cycles (`transfer` at tt). Every whole-circuit bench therefore
holds its first code for 12 cycles before anything is measured.

## Design failures met

- With plain resistor loads to VDD, the level that the first stage's output must sit at (the
  pass device's source-gate voltage less the follower's gate-source voltage, 0.25 to 0.53 V
  below VDD over the corners) unbalanced the pair, and VDDT came out at 1.50, 1.49 and 1.54 V.
  A replica of the pass device and the follower, carried by `ib_reg`, now sets the top of the
  load resistor, and a full mirror leaves the resistor without DC current at balance.
- A diode load, tried to make the gain independent of temperature, let the gain swing from 4 to
  18 over the corners, because its current absorbed the level error. It was dropped.
- A 2 um low-Vt mirror had 12 uS of output conductance at ff, which cut the first stage's gain
  there by a third. The mirror is 6 um wide.
- A 120 um pass device slewed VDDT at about 80 mV/ns on wake-up and overshot by 60 to 70 mV.
  The overshoot can only be taken back by the load current, so settling took 138 to 208 ns. The
  Widlar tail's 24 units at L = 1 um also put 0.5 pF on the 2.4 uA bias node and delayed the
  start. The pass device is 80 um and the tail units are 1 um by 0.5 um.
- A 1 MOhm divider with 50 fF across its top left a 15 ns tail in the settling. The divider is
  362 kOhm (4 uA) with 32 fF.
