# Bias latch had a second state with the kick on

## Seen
`loop` at ss_cold with VIN = 1.95 V printed no margins at three of four loads, because its operating point had IB at 1281 nA. The latch node `start` sat at 0.76 V and `running` at 0.04 V, despite node sets on both. A transient from that point takes about 1.4 ms to leave it.

## Cause
With `start` half high, the kick device pulled the mirror gates down and ran the core at eight times its current. The two copies of XM1 that pull `start` down then carried 2.55 uA, exactly what the 0.42/8 limiter could supply, and the weak copy on `running` could not overcome the device that holds it low. The state was self-consistent.

## Fix
Eight copies of XM1 now pull `start` down, and the limiter is 0.42/20, which supplies 0.6 uA to 1.6 uA, about what the copies sink at the nominal core current. The operating point now finds IB at 127.5 nA there, and IB still arrives by VIN = 0.90 V on the 10 us ramp at ss_cold.
