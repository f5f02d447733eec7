# Bench current mirrored with a large error

With `bias_ext` high, the first selector copied the bench's 1 uA from the `iref` diode straight into `vp`, and the outputs read 1.12 to 1.25 uA over the corners (operating-point runs with 1 uA into `iref`). The copying NMOS M12 saw about 0.3 V more drain voltage than its diode, and its drain-induced threshold shift gave the error, as in the core. M12 now feeds the source of the cascode M2C through the switch M13, so its drain sits near the diode's voltage. The outputs read 1.05 to 1.08 uA for 1 uA.

The figures here come from simulations of the schematic netlists, not from the model or an extracted layout.
