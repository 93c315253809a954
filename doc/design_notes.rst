Design notes
============

Each entry is a failure met while designing the cell, with its cause and the fix taken.

Switch inverter model warnings
------------------------------

The minimum-size standard-threshold inverter of the switch (L = 0.15 um) made the kit's models print parameter warnings at ss and ff (negative Eta0, A2 above 1). Both inverter devices now use L = 0.18 um, which is clean at every corner.

Switch leakage read through gmin
--------------------------------

ngspice's default gmin of 1e-12 S across every junction roughly doubled the off-leakage read at ff_hot (0.64 pA instead of 0.32 pA). The ``tgate_ron`` bench lowers gmin to 1e-15 S for its leakage run.

Floating 1x bias net
--------------------

The first bias subcircuit tied the ibias pin to the diode's drain and gate but left the vbn port on no device, so every 1x op-amp had a floating bias gate and the operating point failed. The ibias pin is now the 1x bias net itself.

One parameter for each alterparam
---------------------------------

In the stability deck a single ``alterparam`` line with several assignments changed only the first, so later switch states ran with stale phases and zero test signals. Each parameter now has its own ``alterparam`` line.
