# No model for a short lvt pMOS

Seen: ngspice stopped with "could not find a valid modelname" on the pfet_01v8_lvt steering switch of L = 0.15 um.

Cause: pfet_01v8_lvt has no bin below L = 0.35 um.

Fix: every pfet_01v8_lvt in the pump has L = 0.35 um or more.
