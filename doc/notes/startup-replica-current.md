# Start-up release read through a replica

The start-up bench read MS3's drain current by its schematic device name, which the extracted core does not keep. It now copies the voltages of VP, ST and VN onto a replica of MS3 in the bench and reads the replica's current. The first version read the replica's drain terminal through an ammeter and printed 0.42% at ss_cold with a 1 us ramp, against below 1e-19% from the device itself. VP is still settling 20 us after a fast ramp, and the ammeter also carried the charging current of the replica's drain junction. The bench now reads the replica's channel current, which equals the schematic device's current at every corner and ramp (release below 2e-9% at ff_hot, `signoff sim signoff/oleslope.toml startup --corner tt,ss_cold,ff_hot`).
