held: output-stage current at the code found at 27 C and nominal supplies, held at the corner
.include cells/elmpa47.sp
.include benches/harness.sp
.include benches/code_pins.sp

Ven en_set 0 {vdd}
Xen EN en_set VDD 0 sg13g2_buf_1
Vtrim trim_set 0 0
Xtrim TRIM trim_set VDD 0 sg13g2_buf_1
Xclk CMP_CLK 0 VDD 0 sg13g2_buf_1
Ccmp CMP_OUT 0 5f
Rin RFIN 0 50
Rout RFOUT 0 50

* tester reference current, with its compliance at VCC
.param iref_ma=6.25
Itester 0 IREF dc 0
Vrail rail 0 {vcc}
Dclamp IREF rail clamp
.model clamp d(is=1e-15 n=0.02 eg=0 xti=0)
Cref IREF 0 1p

Xdut RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT elmpa47

.csparam vdd_corner={vdd}
.csparam vcc_corner={vcc}
.csparam iref_set={iref_ma*1m}

.control
set num_threads=1
* 10 pS across each junction (gmin 1e-11, 1e-12 by default): without it the operating points of
* some ss draws fell back to a transient and stopped there. It moves the currents by 10 pA a volt.
option gmin=1e-11
set corner_temp = $temp

* production test at 27 C, VCC 2.5 V and VDD 1.2 V
option temp=27
alter vvcc dc=2.5
alter vvcco dc=2.5
alter vrail dc=2.5
alter vvdd dc=1.2
alter ven dc=1.2
alter vtrim dc=1.2
alter itester dc=$&iref_set

* The controller's rule on settled operating points: a bit is kept while the comparator's inputs
* say the replica is below IREF plus half an LSB.
set bits_set = ( )
foreach bit 4 3 2 1 0
  alter vcode{$bit} dc=1.2
  op
  let keep = v(xdut.xcmp.inp) - v(xdut.xcmp.inn)
  if keep > 0
    set bits_set = ( $bits_set $bit )
  else
    alter vcode{$bit} dc=0
  end
end
let code = (16*@vcode4[dc] + 8*@vcode3[dc] + 4*@vcode2[dc] + 2*@vcode1[dc] + @vcode0[dc])/1.2
echo "code = $&code"
alter vtrim dc=0
alter itester dc=0
op
let iq_test = -1000*i(vvcco)
echo "note: output stage $&iq_test mA at 27 C, VCC 2.5 V, VDD 1.2 V"

* code held, read at the corner's temperature and VCC, with VDD swept from the corner's value to
* the other end of its range (both ends at tt). The sweep leaves the EN and code sources at the
* corner's level, and the kit buffers on those pins still drive them to their own VDD.
option temp=$corner_temp
set vcc_value = "$&vcc_corner"
alter vvcc dc=$vcc_value
alter vvcco dc=$vcc_value
alter vrail dc=$vcc_value
set vdd_value = "$&vdd_corner"
alter vvdd dc=$vdd_value
alter ven dc=$vdd_value
foreach bit $bits_set
  alter vcode{$bit} dc=$vdd_value
end
if vdd_corner < 1.1
  dc vvdd $vdd_value 1.32 0.24
else
  if vdd_corner > 1.3
    dc vvdd $vdd_value 1.08 -0.24
  else
    dc vvdd 1.08 1.32 0.12
  end
end
let vdd_read = v(vdd)
let die = 0*vdd_read + $temp
let iq_read = -i(vvcco)
wrdata held.txt die vdd_read iq_read

* the same code at every crossing of -40, 27 and 125 C with both ends of VCC and VDD, on this
* corner's process
shell rm -f held_cross.txt
set appendwrite
foreach cross_temp -40 27 125
  option temp=$cross_temp
  foreach cross_vcc 2.25 2.75
    alter vvcc dc=$cross_vcc
    alter vvcco dc=$cross_vcc
    alter vrail dc=$cross_vcc
    dc vvdd 1.08 1.32 0.24
    let vdd_read = v(vdd)
    let die = 0*vdd_read + $cross_temp
    let vcc_read = v(vcc)
    let iq_read = -i(vvcco)
    wrdata held_cross.txt die vcc_read vdd_read iq_read
  end
end
unset appendwrite
.endc
.include benches/cputime.sp
.end
