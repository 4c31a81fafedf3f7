model parameters: every capacitor of the extracted array with its mismatch

* Hold every port, so that the array has an operating point
vtopp topp 0 0
vmidp midp 0 0
vlowp lowp 0 0
vtopn topn 0 0
vmidn midn 0 0
vlown lown 0 0
xdac topp midp lowp h9p h8p h7p h6p sap sbp m5p m4p m3p l2p l1p l0p dp c4p c3p c2p c1p c0p
+ topn midn lown h9n h8n h7n h6n san sbn m5n m4n m3n l2n l1n l0n dn c4n c3n c2n c1n c0n 0 cdac
rh9p h9p 0 1 
rh8p h8p 0 1 
rh7p h7p 0 1 
rh6p h6p 0 1 
rsap sap 0 1 
rsbp sbp 0 1 
rm5p m5p 0 1 
rm4p m4p 0 1 
rm3p m3p 0 1 
rl2p l2p 0 1 
rl1p l1p 0 1 
rl0p l0p 0 1 
rdp dp 0 1 
rc4p c4p 0 1 
rc3p c3p 0 1 
rc2p c2p 0 1 
rc1p c1p 0 1 
rc0p c0p 0 1 
rh9n h9n 0 1 
rh8n h8n 0 1 
rh7n h7n 0 1 
rh6n h6n 0 1 
rsan san 0 1 
rsbn sbn 0 1 
rm5n m5n 0 1 
rm4n m4n 0 1 
rm3n m3n 0 1 
rl2n l2n 0 1 
rl1n l1n 0 1 
rl0n l0n 0 1 
rdn dn 0 1 
rc4n c4n 0 1 
rc3n c3n 0 1 
rc2n c2n 0 1 
rc1n c1n 0 1 
rc0n c0n 0 1 

* Fine trims of both sides, held at code 0 with X released
vvref_ft vref_ft 0 1.6
vvdda_ft vdda_ft 0 1.8
xftp topp f4p f3p f2p f1p f0p 0 vref_ft vdda_ft 0 finetrim
xftn topn f4n f3n f2n f1n f0n 0 vref_ft vdda_ft 0 finetrim
rf4p f4p 0 1
rf3p f3p 0 1
rf2p f2p 0 1
rf1p f1p 0 1
rf0p f0p 0 1
rf4n f4n 0 1
rf3n f3n 0 1
rf2n f2n 0 1
rf1n f1n 0 1
rf0n f0n 0 1

.control
set num_threads=1
op
echo "capacitors of the array"
show c : capacitance
.endc
.end
