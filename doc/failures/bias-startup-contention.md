# Bias start-up left on

The first bias schematic read 2.84 uA per output at typ instead of about 1.2 uA, in an operating-point run of the bias cell with seven diode loads. The start-up pull-up (PMOS 0.15/20 um) sourced more than the sensing NMOS on `vn` could sink, so the start node sat at 0.37 V and the kick device kept pulling current out of `vp`. A stronger sensing device fixed typ, but the node still rose to 0.3 V at ss, 0 C and 1.32 V, where the PMOS is strongest. The pull-up is now 0.15/80 um (tens of nA) and the sensing device M9 is a 1/3 copy of M1 at the same length, so it sinks about 0.3 uA once the core runs. The start node now settles below 13 mV at every locked corner and at the crossings we ran.
