* Drain capacitance with and without junctions
.include KIT_CARDS
.include JUNCTION_RULE
.temp 25

* supply for the PMOS body
Vvdd vdd 0 0.7

* NMOS drains at 0 V, own diffusion and none
Vn2_0 n2_0 0 dc 0 ac 1
Nn2_0 n2_0 0 0 0 nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Vn8_0 n8_0 0 dc 0 ac 1
Nn8_0 n8_0 0 0 0 nmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Vo2_0 o2_0 0 dc 0 ac 1
No2_0 o2_0 0 0 0 nmos_rvt l=20n nfin=2
Vo8_0 o8_0 0 dc 0 ac 1
No8_0 o8_0 0 0 0 nmos_rvt l=20n nfin=8

* NMOS drains at 0.7 V
Vn2_7 n2_7 0 dc 0.7 ac 1
Nn2_7 n2_7 0 0 0 nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Vn8_7 n8_7 0 dc 0.7 ac 1
Nn8_7 n8_7 0 0 0 nmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Vo2_7 o2_7 0 dc 0.7 ac 1
No2_7 o2_7 0 0 0 nmos_rvt l=20n nfin=2
Vo8_7 o8_7 0 dc 0.7 ac 1
No8_7 o8_7 0 0 0 nmos_rvt l=20n nfin=8

* shared diffusion of a stack, 8 fins at 0.7 V
Vs8_7 s8_7 0 dc 0.7 ac 1
Ns8_7 s8_7 0 0 0 nmos_rvt l=20n nfin=8 asej={shared_junction_area(8)} adej={shared_junction_area(8)} psej={shared_junction_perimeter(8)} pdej={shared_junction_perimeter(8)}

* PMOS drains at 0 V under a 0.7 V body, with and without
Vp8_7 p8_7 0 dc 0 ac 1
Np8_7 p8_7 vdd vdd vdd pmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Vq8_7 q8_7 0 dc 0 ac 1
Nq8_7 q8_7 vdd vdd vdd pmos_rvt l=20n nfin=8

.control
ac lin 1 1meg 1meg
foreach node n2_0 n8_0 o2_0 o8_0 n2_7 n8_7 o2_7 o8_7 s8_7 p8_7 q8_7
  let c_$node = -imag(i(v$node))/(2*pi*1meg)
  print c_$node
end
quit
.endc
.end
