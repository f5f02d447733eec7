# integ1 OTA flicker noise over budget

With a 20/2 um input pair and a 4/4 um mirror the OTA's input-referred noise averaged over 20 Hz to 20 kHz was 83 nV/sqrt(Hz) at typ (private .noise run of the OTA as a follower), against the 56 nV/sqrt(Hz) budget. Flicker noise dominated up to about 10 kHz, and the mirror contributed about as much as the input pair. We raised the input pair to 80/4 um (16 fingers) and the mirror to 16/8 um, because the mirror's referred flicker noise falls with its length. The average is now 36.5 nV/sqrt(Hz) at typ and 42.7 nV/sqrt(Hz) at slow_hot (schematic).
