Start-up branch idle at zero current with bias_en high
======================================================

From the zero-current state with ``bias_en`` already high, as after a dip of vdda, the start-up branch of iref did
not act at tt and ss_cold. With vgp at vdda, vgn at vss and kick discharged (x5 of the startup bench's second run)
the reference started only from core leakage and reached 25 nA in its 50 nA sink after 20.4 us at tt and 324.6 us at
ss_cold. With vgp and vgn held at their zero-current rails and kick left free, the operating point put kick at
0.093 V at tt, 0.006 V at ss_cold and 1.07 V at ff_hot (the startup decks that signoff sim wrote, run by ngspice
alone with a crossing measure added, schematic). The bench judges 488 us after release, so it read ``failed`` = 0
all the same.

Cause
-----

While ``bias_en`` was high the only pull-up of kick was xkl, a 2 um by 0.13 um PMOS with its gate on vdda, so kick
was held up by leakage alone. At zero current the sense device, a 1 um by 8 um NMOS with its gate on vgn at vss,
leaked more than xkl at tt and ss_cold. The precharge switch xkp pulled kick up only while ``bias_en`` was low, so the
branch worked on the edge of ``bias_en`` and nowhere else.

Fix
---

kick is now pulled up by thirty 0.15 um by 10 um PMOS in series with their gates on vss. The stack carries 15.1 nA at
ss_cold, 23.3 nA at tt and 32.2 nA at ff_hot while the core runs, and the sense grew to five core units, so it sinks
more than ten times that and holds kick within 4 mV of vss. With vgn held at vss while ``bias_en`` is low, the same
stack precharges kick, so xkl and xkp are gone. From the zero-current state the reference now reaches 25 nA in 0.16
to 0.27 us at every corner and crossing, and from the disable switches' rails in 0.020 to 0.027 us. The core current
reads 54.7, 42.1 and 78.1 nA at tt, ss_cold and ff_hot, against 54.7, 42.1 and 78.0 nA before (``signoff sim
signoff/sukfe.toml startup``, schematic). The figures and the runs that made them are in doc/notes/iref.rst.

A single long device does not serve. One 0.15 um by 10 um PMOS with its gate on the running vgn carried 342 nA at tt
(operating point of a scratch deck, schematic), because vgn runs near 0.2 V and the device stays in strong
inversion. The stack's gates are on vss and not on vgn, because its oxide tunnels nanoamperes into whatever node
holds the gates, and on vgn that current raised the core current by 3.2 % at tt and 10.7 % at ff_hot. Each device of the stack sits in its
own well on its source. With the wells on vdda, 5 of 90 fixed-seed mismatch runs of the startup bench stopped with
a timestep too small, and with the wells on the sources none did.

The planted fault ``iref_startup_cut`` still passes the startup bench, because the cut copy starts from core leakage
within 375 us at ss_cold, inside the 488 us that the bench allows. It stays listed in signoff/pending.
