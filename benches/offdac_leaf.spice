* Offset DAC alone, the current of each bit
.include ../cells/offdac.spice

vdd vdd 0 {vdd}
iib ib 0 10u
vsump sump 0 0.9
vsumn sumn 0 0.9
voc0 oc0 0 0
voc1 oc1 0 0
voc2 oc2 0 0
voc3 oc3 0 0
voc4 oc4 0 0
voc5 oc5 0 0
voc6 oc6 0 0
voc7 oc7 0 0
xdac vdd 0 ib sump sumn oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7 offdac

.control
option numdgt=8

* code zero, then each bit alone, then every bit
op
let high = v(vdd)
set high = "$&high"
let current = -i(vsumn) * 1e9
echo "dac_na_zero = $&current"
foreach bit 0 1 2 3 4 5 6
  alter voc$bit dc = $high
  op
  let current = -i(vsumn) * 1e9
  echo "dac_na_bit$bit = $&current"
  alter voc$bit dc = 0
end
foreach bit 0 1 2 3 4 5 6
  alter voc$bit dc = $high
end
op
let current = -i(vsumn) * 1e9
echo "dac_na_full = $&current"
.endc
