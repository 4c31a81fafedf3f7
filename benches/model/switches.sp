model parameters: switch capacitance of MID and LOW against level

* Supplies
vdda vdda 0 {vdd}
vref vref 0 {vref}
vcm vcm 0 {vcm}

* Resets off, TOP held at VCM, MID and LOW at the level under test
* Each node has its own source, so each current is one node's capacitance.
xreset top mid low 0 0 0 0 0 0 vcm vref vdda 0 topreset
vtop top 0 {vcm}
vmid mid 0 dc 0.8 ac 1
vlow low 0 dc 0.8 ac 1

* One C_C unit switch on and one off, each on its own MID; the plates carry no MIM here
xon vdda plate_on mid_on vdda 0 ccswitch units=1
vmid_on mid_on 0 dc 0.8 ac 1
xoff 0 plate_off mid_off vdda 0 ccswitch units=1
vmid_off mid_off 0 dc 0.8 ac 1

.control
set num_threads=1

* Step every node through the levels, read C = Im(Y) / (2 pi f) at 1 MHz
echo "switch capacitance in F: level, MID resets, LOW resets, C_C unit on, C_C unit off"
foreach level 0 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6
  alter vmid dc = $level
  alter vlow dc = $level
  alter vmid_on dc = $level
  alter vmid_off dc = $level
  ac lin 1 1meg 1meg
  let mid_c = -imag(i(vmid))/(2*pi*1e6)
  let low_c = -imag(i(vlow))/(2*pi*1e6)
  let on_c = -imag(i(vmid_on))/(2*pi*1e6)
  let off_c = -imag(i(vmid_off))/(2*pi*1e6)
  echo "switch_c $level $&mid_c $&low_c $&on_c $&off_c"
  destroy
end
.endc
.end
