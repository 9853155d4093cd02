Wake-up bench did not hold the reversed offset
==============================================

The wake and detection benches meant to start with the input capacitors holding the charge of an earlier active
period with the electrode offset reversed. They set elp 600 mV below its source with .ic and took an operating
point. ngspice did not keep that value: a copy of the first build's wake deck with the electrode saved showed elp
within 11 mV of its settled level 50 µs after the start, so the input capacitors held no reversed charge and the
wake bench never saw one (first build, wake at tt, schematic).

When the transient was started with uic instead, the same .ic put the reversed 600 mV across the 47 nF of the
electrode model itself. That charge relaxes through 10 kohm with a 0.47 ms time constant and still leaves about
2 mV at elp when the low-noise stage is released, which the chain amplifies to 45 to 73 mV at aout. uic also
left the inner node of each cap_cmim unit, and every source-driven node without an .ic, at 0 V, which put a volt
across the electrode capacitors at the start.

Cause: the held state was written on the wrong capacitor, and uic takes a capacitor's starting voltage from both
of its nodes.

Fix: the electrodes start settled at their offset, and sump starts 600 mV above the summing-node level of the
earlier period, which is the reversed charge on the input capacitors. The source-driven nodes and the inner nodes
of the input units carry matching .ic values, and the run starts with uic after a 20 µs rise of vdd with en low,
because the operating point of the powered-down chain ends in nan at tt.
