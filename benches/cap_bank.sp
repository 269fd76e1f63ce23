* WHIRL capacitor bank, differential capacitance of every band code
* ======================================================================
* cap_bank.sp  Bank capacitance at 2.4 GHz, all sixteen codes
* ======================================================================

.param bit3=0 bit2=0 bit1=0 bit0=0

* ---- Bank and its supplies -------------------------------------------
Xbank   outp   outn   band3  band2  band1  band0  vdd    0      whirl_cap_bank
Vdd     vdd    0      {vdd}

* band bits at the rails, through the bank's own bit drivers
Vband3  band3  0      {vdd*bit3}
Vband2  band2  0      {vdd*bit2}
Vband1  band1  0      {vdd*bit1}
Vband0  band0  0      {vdd*bit0}

* chokes hold both tank nets at vdd, as the coil's centre tap does
Lchp    vdd    outp   1
Lchn    vdd    outn   1

* unit differential current into outp
Itank   outn   outp   dc 0 ac 1

.options method=trap reltol=1e-4

* ---- Sweep of the codes ----------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let value = $code
  let bit = floor(value / 8)
  alterparam bit3 = $&bit
  let bit = floor(value / 4) - 2 * floor(value / 8)
  alterparam bit2 = $&bit
  let bit = floor(value / 2) - 2 * floor(value / 4)
  alterparam bit1 = $&bit
  let bit = value - 2 * floor(value / 2)
  alterparam bit0 = $&bit
  reset
  op
  wrdata bank_level$code v(band3) v(band2) v(band1) v(band0) v(xbank.on3) v(xbank.on2) v(xbank.on1) v(xbank.on0)
  ac lin 1 2.4g 2.4g
  wrdata bank_code$code v(outp) v(outn)
end
.endc

.end
