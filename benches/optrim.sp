* Production-test bias set at DC: each bit is kept while the output stage draws
* less than 25 mA plus half an LSB (0.156 mA), so the search ends on the nearest code.
* The code sources are altered in place, because a reset reloads the kit's models (about 7 s).
* The parameters follow them, so a bench that resets later keeps the code.
.control
set num_threads=1
op
let vdd_level = v(vdd)
set vdd_value = "$&vdd_level"
foreach bit 4 3 2 1 0
  alter vcode{$bit} dc = $vdd_value
  alterparam b{$bit} = 1
  op
  let icco = -i(vvcco)
  if icco > 25.156m
    alter vcode{$bit} dc = 0
    alterparam b{$bit} = 0
  end
end
.endc
