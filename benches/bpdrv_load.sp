POT-RADIX bottom-plate driver alone on the largest half
* The load is the largest half of the extracted array at ss_cold, whose
* capacitances are the largest of the three corners, used at every corner.
* bl[11] to the top plate is 1003.6 fF and the whole top plate 4401.5 fF
* (array_halves at ss_cold, cap_blp11 and cap_topp). bl[11]'s wiring to vss
* and to the bottom plates that the other drivers hold is 343 fF (Magic's
* extraction of dac_array, capacitors on bl[11] other than to top). Both
* come from the array with its evened wiring.
* In hold the top plate floats, so the driver sees the half in series with
* the rest of the top plate, plus the wiring. The output's error moves the top
* plate by its share chalf/ctop, and that move is judged in LSB as in
* bpdrv_settle.
.param chalf=1003.6f cwire=343f ctop=4401.5f

vref vref 0 {vref}
vshare share 0 {chalf/ctop}
xdrv in out vref 0 bpdrv
xload out 0 cparasitic c={chalf*(ctop-chalf)/ctop+cwire}

* input up at 1 us and down at 3 us, 2 ns edges behind the logic's buffer
vin in_src 0 pwl(0 0 1u 0 1.002u {vdd} 3u {vdd} 3.002u 0)
rin in_src in 1k

.tran 1n 3.6u 0 20n

.control
run

* output against its rail 450 ns after each edge
meas tran fall_residue find v(out) at=1.45u
meas tran rise_level find v(out) at=3.45u
meas tran vref_level find v(vref) at=1u
meas tran share_level find v(share) at=1u

* delays at half the reference, for the notes
let half_level = vref_level/2
meas tran fall_delay trig v(in) val=$&half_level rise=1 targ v(out) val=$&half_level fall=1
meas tran rise_delay trig v(in) val=$&half_level fall=1 targ v(out) val=$&half_level rise=1
let fall_delay_ns = fall_delay*1e9
let rise_delay_ns = rise_delay*1e9
echo "fall_delay_ns = $&fall_delay_ns"
echo "rise_delay_ns = $&rise_delay_ns"

* residues in LSB, worst edge
let unit = vref_level/1025
let fall_lsb = abs(fall_residue)*share_level/unit/2
let rise_lsb = abs(vref_level - rise_level)*share_level/unit/2
echo "fall_lsb = $&fall_lsb"
echo "rise_lsb = $&rise_lsb"
if fall_lsb > rise_lsb
  let settle_lsb = fall_lsb
else
  let settle_lsb = rise_lsb
end
echo "settle_lsb = $&settle_lsb"
.endc
.end
