# lv_vds_on_wakeup, attempt 8

The cascode gate line was set to 0.65 VDD, between attempts 1 and 2.

Run: `signoff sim signoff/elmpa47.toml wakeup -j 1 --corner fast_cold --at code=31` with a per-device copy of the stress include.

In bias_dac the worst conducting drain-source voltage is 1.386 V on XMMD (1.383 V on XMMO, 1.372 V on XMMP), and the cascodes stay below 1.3 V. The row's figure is 1.713 V, on the cas_bias pull-up (xmupc). What is left in bias_dac needs the pins to start above ground when EN rises, or a fourth device in each stack; a pin held near 0.35 V in power-down would let the output stage leak about 0.2 uA at 125 C, and neither was tried.
