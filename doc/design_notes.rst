Design notes
============

Each entry is a failure met while designing, with its cause and the fix that
went in. Figures name the bench and corner that printed them; all are from
schematics.

Input switches
--------------

- The connect switch was too weak. A 3 um nfet_01v8 gave 17 kohm at tt and
  about 190 kohm at ss_cold with the gate at 0.45 V, because Vgs was only
  0.69 V before body effect. We moved it to nfet_01v8_lvt and made
  ``hold_switches_tran`` step the far plates to vdd - vin as the opamp does,
  so the gates end near vss as in a real hold. It now reads 687 ohm at
  0.1 V and ss_cold, but 34 kohm while the gate common mode sits at 0.45 V
  at the very start of a hold, so the first nanoseconds of a hold at ss_cold
  depend on how fast the output common mode falls.
- The top plate was over its 10 fF budget at 11.9 fF with a 10 um main
  switch and 2 fF of wiring in each leaf. The main switch is now 9 um and
  each leaf carries 1 fF of wiring on the plate, for 9.1 fF at tt and 9.6 fF
  at ss_cold (``hold_switches_tran``). The main switch's body follows vin
  while it conducts, so only 2.6 fF of that varies with the signal.
- The first leakage bench held the plates at 0.2 V, which left the switch
  at Vgs = -0.2 V and read 0.2 pA. The plates now start at vss, the worst
  case, and read 76 pA differential at ff_hot (``bootstrap_switch_leak``),
  about 0.38 mV over 5 us with the reset switches added.
- ``run`` inside ``.control`` under ``ngspice -b`` ran the transient a second
  time unless the block ends with ``quit``.
