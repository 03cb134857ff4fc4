* strike source charge into two grounded 0 V sources
* ------------------------------------------------------------------
* charge.sp : charge of the EXP strike source, both senses
* ------------------------------------------------------------------
.include $HEADER

vfall   fall 0 0
vrise   rise 0 0
$FALL
$RISE

.control
set wr_singlescale
set wr_vecnames
tran 10p 3.2n 0 10p
wrdata out.txt i(vfall) i(vrise)
quit
.endc
.end
