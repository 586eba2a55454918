gates: fan-out-of-4 delays of inv_x1, inv_x4 and nand2
* Each gate under test is driven by a gate of its own kind and drives four
* of them (nand2: input A, B high), an ideal source with 50 ps edges at
* the head of each chain.  Delays at 50 % of the supply.
*   inv1_ps inv4_ps nand2_ps   the larger of the rising and falling delays
Vsup vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 0.5n 50p 50p 1n 2n)
XS1 in a1 vdd 0 inv_x1
XS2 a1 b1 vdd 0 inv_x1
XD1 b1 y1 vdd 0 inv_x1
XL11 y1 z11 vdd 0 inv_x1
XL12 y1 z12 vdd 0 inv_x1
XL13 y1 z13 vdd 0 inv_x1
XL14 y1 z14 vdd 0 inv_x1
XT1 in a4 vdd 0 inv_x1
XT2 a4 b4 vdd 0 inv_x4
XD4 b4 y4 vdd 0 inv_x4
XL41 y4 z41 vdd 0 inv_x4
XL42 y4 z42 vdd 0 inv_x4
XL43 y4 z43 vdd 0 inv_x4
XL44 y4 z44 vdd 0 inv_x4
XN1 in vdd a2 vdd 0 nand2
XN2 a2 vdd b2 vdd 0 nand2
XDN b2 vdd y2 vdd 0 nand2
XL21 y2 vdd z21 vdd 0 nand2
XL22 y2 vdd z22 vdd 0 nand2
XL23 y2 vdd z23 vdd 0 nand2
XL24 y2 vdd z24 vdd 0 nand2
.control
set num_threads=1
op
let half = v(vdd) / 2
set half = "$&half"
tran 10p 3n
foreach g 1 4 2
  meas tran bf when v(b$g)=$half fall=1
  meas tran yr when v(y$g)=$half rise=1
  meas tran br when v(b$g)=$half rise=1
  meas tran yf when v(y$g)=$half fall=1
  let d = max(yr - bf, yf - br) * 1e12
  if $g = 1
    echo "inv1_ps = $&d"
  end
  if $g = 4
    echo "inv4_ps = $&d"
  end
  if $g = 2
    echo "nand2_ps = $&d"
  end
end
.endc
.end
