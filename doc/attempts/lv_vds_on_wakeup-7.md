# lv_vds_on_wakeup, attempt 7

The cascode gate line was lowered to 0.6 VDD, to take the rest of the EN-edge drain-source voltage off the output cascodes.

Run: `signoff sim signoff/elmpa47.toml wakeup -j 1 --corner fast_cold --at code=31` with a per-device copy of the stress include.

The cascodes dropped below 1.3 V, but the stress moved up the stack: the middle devices on the hold line (XMMO, XMMP, XMMD) conducted with 1.440, 1.428 and 1.442 V across them. From VCC 2.75 V to a pin still near 0 V, two conducting oxides have to hold about 2.5 V, so lowering the cascode gate only trades one device against the other.
