# External bias high when hot

With `bias_ext` high and 1 uA into `iref`, row bias_ref holds the seven outputs within 10 % at the four corners of the limits file. Nothing there is hot with typical or fast devices. Run at such conditions, the outputs read high:

| conditions | worst output error |
|---|---|
| tt, 1.2 V, 27 C (typ) | 7.5 % |
| tt, 1.2 V, 40 C | 8.7 % |
| tt, 1.2 V, 55 C | 10.8 % |
| tt, 1.2 V, 70 C | 14.4 % |
| ff, 1.32 V, 70 C, bcs passives | 29.0 % |
| ff, 1.1 V, 70 C, bcs passives (crossing fast_hot_low) | 28.0 % |
| ss, 1.1 V, 70 C, bcs passives (crossing slow_bcs_hot) | 7.8 % |

Each line is one run of `bias_ref` on the schematic of commit 809fb31, as `signoff sim signoff/fosdriveloop.toml bias_ref --corner typ --at temp=70` (or `--corner fast_cold --at temp=70`, or `signoff sim crossings/crossings.toml bias_ref --corner fast_hot_low`).

The cause is M2 of the beta-multiplier, four 12u/1u devices. `bias_ext` pulls its gate to vss through M14, but its drain stays on `vd2`, which M13 joins to the reference mirror M12, so M2's off-state leakage adds to the bench current. In a copy of the cell netlist without M2 the worst error was 6.4 % at tt, 1.2 V and 70 C, and 7.4 % at ff, 1.32 V and 70 C. With `bias_ext` low, the internal beta-multiplier gave 1.26 uA and 1.44 uA at those two conditions, against 1.14 uA and 1.29 uA from the bench current, so at those two conditions no current in this mode exceeds what the internal bias gives there. Other conditions were not compared.

We left the cell as it is. The datasheet, the README and row bias_ref's description say that the 10 % holds at the four corners only.

The figures here come from simulations of the schematic netlists, not from the model or an extracted layout.
