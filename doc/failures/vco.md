# VCO design failures

## Tail current too low at ss

With cross-coupled pairs of 60 um (NMOS) and 120 um (PMOS) the tank common mode settled near 0.6 V at ss, which left the NMOS tail only 54 mV of drain voltage. The tail sat deep in triode and gave 1.29 mA instead of 1.8 mA, and the start-up gain margin at ss with coil Q 10 came out at 1.96 in the lowest band. We widened the pairs to 100 um and 200 um, which lowers both gate-source voltages and raises the tail drain to about 0.1 V before start-up, and raised the mirror ratio to 220:1 to recover the current lost in the tail. The failing case was the AC start-up margin deck at ss, band 15, vtune at vdd/2.

## Frequency drift after start-up

A 150 ns transient at tt (band 8, vtune 0.6 V) drifted by 9 to 15 MHz over the first 100 ns, with a time constant of about 25 ns. When the oscillation starts, the tail node rises from its DC value of about 0.1 V to an average of about 0.3 V. The step coupled through the gate-drain capacitance of the 550 um tail into the mirror gate, and with the mirror in weak inversion a 9 mV kick moved the tail current by about 20%. We cut the tail to 220 um of 1 um fingers, so the mirror runs in moderate inversion and the coupling capacitance is smaller. The benches also start the tail node at a quarter of vdd with an initial condition, after which the same run settles to within 0.1 MHz in 40 ns and within 10 kHz in 80 ns.

## Varactor bias taps pulled by the tank swing

The varactor diffusions are AC-coupled, so when the swing builds up their average charge moves and the bias taps are pushed by up to 60 mV. With 31 kohm feed resistors and a divider of about 15 kohm per tap the taps took more than 50 ns to recover, which showed as a slow frequency drift of several MHz in the same 150 ns run. The feed resistors are now about 10 kohm and the divider draws about 115 uA, which brings the recovery below 10 ns at a cost of about 4% of tank Q.

## Targets still missed

Three targets of the plan are not met by this first cut, and none of them is a row of the specification.

- Kvco at vdd/2 reads 75.5, 78.5 and 76.5 MHz/V at tt, ss and ff against 52 to 73 MHz/V. Cutting the varactors by about 12% would bring it in, but would shrink the band margin at ss from 4.7 MHz to about 2 MHz, so we left it until the band step is revisited.
- The core draws 2.41 mW at tt against a budget of 2.2 mW. Less tail current would cut the start-up margin at ss, which is already short.
- The start-up gain margin at ss with Q 10 is 2.42 in band 15 against 2.5 (3.19 in band 0, 2.68 in band 8), from a scratch AC run at vtune = vdd/2.

Runs: the vco bench at tt, ss and ff, and the scratch start-up margin deck at ss.
