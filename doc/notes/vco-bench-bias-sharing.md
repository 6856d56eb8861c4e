# Shared bias in the small-signal deck

The first small-signal deck put the plain GS-Colpitts copy on the same ib_vco and ib_buf nodes as the real oscillator. The two diodes split the 100 uA, so both cores ran at 2 mA a side and the amplitude law missed by 72%. Each copy now has its own bench current sources, and the bench checks the current of M1 through the amplitude law at every corner.
