# Bias current followed the battery

With a plain beta-multiplier the output current rose 9.5 % from 1.1 to 1.32 V at typ (operating-point sweep of the bias schematic), and longer devices only brought this to 8 %. The drain of the resistor-side NMOS M2 sits at `vp`, which moves with the battery, and the halo-implanted sg13_lv_nmos shifts its threshold with drain voltage even at L = 2 um. An NMOS cascode M2C now holds the M2 drain about one gate-source drop above ground, close to the M1 drain, with its gate from a diode pair fed by M5. The current now moves 1.2 to 1.4 % over the battery range at every locked corner.
