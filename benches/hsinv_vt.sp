* hsinv_4 PMOS choice: a leg discharges E through its wire and the inverter's gate
.lib @MODELS@ @PROCESS@
.temp @TEMP@
.param vdd=@VDD@ wire=5f fingers=5

vdd vdd 0 {vdd}
vclk g 0 pwl(0 0 1n 0 1.05n {vdd})

* two footless leg transistors of 2 x 0.42 um, as in the leaf
.subckt leg e g
xd e g m 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
xa m g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
.ends

* low-Vt PMOS of the plan, 9 x 0.67/0.35 um
xleg_lvt e_lvt g leg
cwire_lvt e_lvt 0 {wire}
xp_lvt miss_lvt e_lvt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.67 l=0.35 m=9
xn_lvt miss_lvt e_lvt 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
cload_lvt miss_lvt 0 12f

* standard-Vt PMOS, fingers x 0.67/0.15 um
xleg_svt e_svt g leg
cwire_svt e_svt 0 {wire}
xp_svt miss_svt e_svt vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.15 m={fingers}
xn_svt miss_svt e_svt 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
cload_svt miss_svt 0 12f

.ic v(e_lvt)=@VDD@ v(e_svt)=@VDD@ v(miss_lvt)=0 v(miss_svt)=0

.control
let half = @VDD@ / 2
foreach load 5f 10f
  foreach count 3 4 5 6 9
    alterparam wire = $load
    alterparam fingers = $count
    reset
    tran 1p 4n uic
    meas tran lvt_ps trig v(g) val=$&half rise=1 targ v(miss_lvt) val=$&half rise=1
    meas tran svt_ps trig v(g) val=$&half rise=1 targ v(miss_svt) val=$&half rise=1
    echo "wire $load fingers $count lvt $&lvt_ps svt $&svt_ps"
  end
end
quit
.endc
.end
