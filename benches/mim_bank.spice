MiM bank capacitance and quality factor at 30 GHz

* Set the gates from the code, bit 0 on P0. A gate that is on sits at 1.2 V,
* the rating of the lv nmos, and not at the 1.5 V supply.
.param vgate=1.2
.param code=0
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
Vp0 p0 0 dc {vgate*bit0}
Vp1 p1 0 dc {vgate*bit1}
Vp2 p2 0 dc {vgate*bit2}
Vp3 p3 0 dc {vgate*bit3}

* Drive the top plate with a unit AC voltage and read its admittance
Vtest top 0 dc 0 ac 1

Xdut top p0 p1 p2 p3 0 mim_bank

.control
let code = 0
while code < 16
  alterparam code = $&code
  reset
  ac lin 1 30g 30g
  let admittance = -vtest#branch
  let c_ff = 1e15*imag(admittance)/(2*pi*30e9)
  let q = imag(admittance)/real(admittance)
  echo code $&code: c_ff $&c_ff q $&q
  let code = code + 1
end
.endc

.end
