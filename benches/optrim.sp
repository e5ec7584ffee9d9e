* Production-test bias set at DC: each bit is kept while the output stage draws
* less than 25 mA plus half an LSB (0.156 mA), so the search ends on the nearest code.
.control
set num_threads=1
foreach bit 4 3 2 1 0
  alterparam b{$bit} = 1
  reset
  op
  let icco = -i(vvcco)
  if icco > 25.156m
    alterparam b{$bit} = 0
  end
end
reset
.endc
