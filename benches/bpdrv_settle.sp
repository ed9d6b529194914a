POT-RADIX bottom-plate driver settling, largest half
* drive both largest halves of one array side, the others held as sampled
vref vref 0 {vref}
vdd vdd 0 {vdd}
xarr top bh11 bh10 bh9 bh8 bh7 bh6 bh5 bh4 bh3 bh2 bh1
+ bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 0 0 dac_array
xdh11 dn bh11 vref 0 bpdrv
xdh10 0 bh10 vref 0 bpdrv
xdh9 0 bh9 vref 0 bpdrv
xdh8 0 bh8 vref 0 bpdrv
xdh7 0 bh7 vref 0 bpdrv
xdh6 0 bh6 vref 0 bpdrv
xdh5 0 bh5 vref 0 bpdrv
xdh4 0 bh4 vref 0 bpdrv
xdh3 0 bh3 vref 0 bpdrv
xdh2 0 bh2 vref 0 bpdrv
xdh1 0 bh1 vref 0 bpdrv
xdl11 up_b bl11 vref 0 bpdrv
xdl10 vdd bl10 vref 0 bpdrv
xdl9 vdd bl9 vref 0 bpdrv
xdl8 vdd bl8 vref 0 bpdrv
xdl7 vdd bl7 vref 0 bpdrv
xdl6 vdd bl6 vref 0 bpdrv
xdl5 vdd bl5 vref 0 bpdrv
xdl4 vdd bl4 vref 0 bpdrv
xdl3 vdd bl3 vref 0 bpdrv
xdl2 vdd bl2 vref 0 bpdrv

* top-plate route outside the drawn array, as in the core
xwt top 0 cparasitic c=10f

* top plate floats but for a 1 Gohm bias, as in hold
rbias top vcmn 1G
vcm vcmn 0 {vcm}

* high half to 0 at 1 us, low half to vref at 3 us, 2 ns edges behind the logic's buffer
vdn dn_src 0 pwl(0 0 1u 0 1.002u {vdd})
rdn dn_src dn 1k
vup up_src 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
rup up_src up_b 1k

.tran 1n 4.2u 0 20n

.control
run

* error 450 ns after each edge against 950 ns after it
meas tran fall_early find v(top) at=1.45u
meas tran fall_late find v(top) at=1.95u
meas tran rise_early find v(top) at=3.45u
meas tran rise_late find v(top) at=3.95u
meas tran vref_level find v(vref) at=1u
let unit = vref_level/1025
let fall_lsb = abs(fall_early - fall_late)/unit/2
let rise_lsb = abs(rise_early - rise_late)/unit/2
let step_units = (rise_late - fall_late)/unit
echo "step_units = $&step_units"
if fall_lsb > rise_lsb
  let settle_lsb = fall_lsb
else
  let settle_lsb = rise_lsb
end
echo "settle_lsb = $&settle_lsb"
.endc
.end
