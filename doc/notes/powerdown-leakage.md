# Power-down current at ff_hot

Symptom: the power-down bench read 6.1 uA at ff_hot against the stretch row of 2 uA.

Cause: pfet_01v8 at L = 0.15 um leaks about 44 nA per um of width at ff_hot, against about 0.15 nA at L = 0.18 um. The fifteen LNA supply headers (150 um in all) and the crossbar gate drivers, which are off in power-down, made almost all of it. The clock generator had met the same fault in its drivers (5.8 uA) before its pfets went to L = 0.18 um.

Fix: every pfet_01v8 that is off in power-down (LNA and bias headers, power-down inverters, crossbar drivers) is drawn at L = 0.18 um. The power-down bench then reads 0.097 uA at ff_hot, and 0.102 uA once lo_sync has its own power-down and a quarter of its supply is added.

Runs: the power-down bench, signoff sim at ff_hot, before and after the change.
