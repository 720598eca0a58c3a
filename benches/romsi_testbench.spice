* ROMSI testbench fixture
.include ../cells/romsi_analog.spice

* supplies
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vdvdd dvdd 0 {dvdd}
Vdvss dvss 0 0

* references through the board
Vvref vref_board 0 0.9
Rvref vref_board vref 1k
Cvref vref 0 1n
Vvexc vexc_board 0 dc 0.9 ac 1
Rvexc vexc_board vexc 1k
Cvexc vexc 0 1n

* resistive-sensor pin, the output impedance of the bench current reference
* Resistive decks add the reference current and the sensor.
Rvres_source vres 0 1G
Cvres vres 0 10p

* clock through 2 kOhm, each deck drives clk_board
Rclk clk_board clk 2k


* bank codes, Cref 80 (2.000 pF) and Cf 15 (4.000 pF)
* A deck can set another Cref code with alterparam cref_code and reset.
.param cref_code=80
Vcref7 cref_board7 0 {dvdd*(floor(cref_code/128) - 2*floor(cref_code/256))}
Vcref6 cref_board6 0 {dvdd*(floor(cref_code/64) - 2*floor(cref_code/128))}
Vcref5 cref_board5 0 {dvdd*(floor(cref_code/32) - 2*floor(cref_code/64))}
Vcref4 cref_board4 0 {dvdd*(floor(cref_code/16) - 2*floor(cref_code/32))}
Vcref3 cref_board3 0 {dvdd*(floor(cref_code/8) - 2*floor(cref_code/16))}
Vcref2 cref_board2 0 {dvdd*(floor(cref_code/4) - 2*floor(cref_code/8))}
Vcref1 cref_board1 0 {dvdd*(floor(cref_code/2) - 2*floor(cref_code/4))}
Vcref0 cref_board0 0 {dvdd*(cref_code - 2*floor(cref_code/2))}
Rcref7 cref_board7 cref7 2k
Rcref6 cref_board6 cref6 2k
Rcref5 cref_board5 cref5 2k
Rcref4 cref_board4 cref4 2k
Rcref3 cref_board3 cref3 2k
Rcref2 cref_board2 cref2 2k
Rcref1 cref_board1 cref1 2k
Rcref0 cref_board0 cref0 2k
Rcf4 cf4 dvss 2k
Rcf3 cf3 dvdd 2k
Rcf2 cf2 dvdd 2k
Rcf1 cf1 dvdd 2k
Rcf0 cf0 dvdd 2k

* macro
Xmacro avdd avss dvdd dvss vref vexc clk bias_en run mode_held
+ cref7 cref6 cref5 cref4 cref3 cref2 cref1 cref0 cf4 cf3 cf2 cf1 cf0 padtop padbot vres vout romsi_analog

* sensor model and pads, values from each deck's csen, cp1 and cp2
Csen padtop padbot {csen}
Rgs padtop padbot 100meg
Cp1 padbot 0 {max(cp1, 1e-18)}
Cp2 padtop 0 {max(cp2, 1e-18)}

* sensor steps
* Decks that sweep the sensor add capacitors through these switches, which only the sensor model
* uses. Their control sources change in phase 1, while both pads are driven.
.model sensor_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

* pin load
Cload vout 0 2p
