# OTA left on without bias

The first `enable` run at slow_cold read 16.7 uA of battery current in off, against the 1 uA limit. With `bias_en` low the bias cell stops every output, but the OTA's output device M5 is a PMOS whose gate (`first`) then floats wherever the last bias left it, about 0.45 V under the battery. In hold, integ1's output is shorted to its summing node, so M5 kept sourcing about 8 uA into Rin and Rfb of each leg, whose far ends are low. integ1's output sat at 0.62 V in off, in the first off after the battery's ramp as well as in the last one. The same OTA alone as a follower into 56 kohm, its bias current stepped to zero, kept 9.3 uA flowing 14 us later at each of the four corners.

What we tried:

- Releasing the integrators and the carrier in off, with a kit gate in the driver that held their switches closed only while `bias_en` was high. integ1's output then had no resistive path, but M5 charged C1 through the resistors instead. The battery current fell from 14 uA 0.7 us after `bias_en` fell to 1.6 uA 5.7 us after it, and integ1's output was still rising by 0.07 V/us when the run ended.
- A power-down sensed on the first stage: a PMOS copy of M3 (gate on `mir`) against an always-on pull-down, driving a weak PMOS onto `first`. With a 0.15/80 um pull-down the sense node held at 30 to 70 mV under the battery while biased, but the device does not fit the drawn integ1's rows. A short pull-down gated by the tail node left the sense node at 0.05 V at fast_cold while biased, so the OTA would have been held off. The first-stage sense also only releases `first` once M1 conducts, so the weak pull-up fought the tail while the output slewed from 0 V, and the start took about 1.1 us.
- The power-down kept: the bias line itself is sensed. MDN (4/0.5 um, eight times MB) pulls `pd` low against MDP (0.5/40 um, gate on `ib`) while the OTA is biased, an inverter makes `pdb`, and MPD (0.5/0.5 um) pulls `first` to the battery when `pdb` falls. `ib` is constant while the OTA works, so the power-down never acts in normal operation, and it lets go within nanoseconds of the bias's return. MDP draws 0.08 to 0.37 uA while biased (0.2 uA at typ, 1 uA for the five OTAs). The bias cell now also pulls each output to ground in off, so `ib` falls at once.

Alone as a follower into 56 kohm, the OTA then draws 0.3 to 0.7 uA 1 to 2 us after its bias stops and 40 to 100 nA 4 to 5 us after, at the four corners. The phase margins of `ota_pm` at fast_cold moved by less than 0.1 degree (76.6, 68.9 and 77.2 degrees).

integ1's drawing got the five devices: MDN and MQN in the NMOS row, and MDP, MQP and MPD in a second PMOS row inside the same ring, because MDP's 40 um does not fit beside the mirror. Two trunks (`pd`, `pdb`) widen the block by 2.4 um to 339.8 x 198.6 um (67,488 um2). The kit's DRC finds nothing and LVS matches (`signoff run signoff/integ1.toml --only drc,lvs`).

The figures here come from simulations of the schematic netlists, with integ1 extracted in the `enable` runs, not from the model.
