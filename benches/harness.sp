* supplies
Vvcc VCC 0 {vcc}
Vvcco VCCO 0 {vcc}
Vvdd VDD 0 {vdd}

* chip bias generator
Ibias 0 IBIAS dc 20u
