* Differential bench fixture

* supply through the package
Vsup sup 0 {vdd}
Rpkg sup pkg 0.1
Lpkg pkg vcc 1n
Cpad vcc 0 0.2p

* reference mirrors on a 1.3 V rail of their own, outside the power figure
* Size them long and wide so that they keep their current within 2 % up to the pins' 1.0 V.
Vrail rail 0 1.3
XMr1 d1 d1 rail rail sg13_lv_pmos w=600u l=2u ng=60
XMo1 o1 d1 rail rail sg13_lv_pmos w=600u l=2u ng=60
Bref1 d1 0 I=1.0m*(temper+273.15)/300.15
Viref1 o1 iref1 0
XMr2 d2 d2 rail rail sg13_lv_pmos w=400u l=2u ng=40
XMo2 o2 d2 rail rail sg13_lv_pmos w=400u l=2u ng=40
Bref2 d2 0 I=0.36m*(temper+273.15)/300.15
Viref2 o2 iref2 0

* trim drivers through 1 kohm, code 8
Vtrim3 dt3 0 {vdd}
Vtrim2 dt2 0 0
Vtrim1 dt1 0 0
Vtrim0 dt0 0 0
Rtrim3 dt3 trim3 1k
Rtrim2 dt2 trim2 1k
Rtrim1 dt1 trim1 1k
Rtrim0 dt0 trim0 1k

* mode driver through 1 kohm, high gain
Vlowgain dlg 0 0
Rlowgain dlg lowgain 1k

* ideal balun, test equipment outside the IP
* A bench puts its input sources in series with xp and xn, so that vbalun drives the pair differentially.
Vbalun bal 0 dc 0 ac 1
Ebalunp xp 0 bal 0 0.5
Ebalunn xn 0 bal 0 -0.5

* amplifier
Xdlna rfinp rfinn rfoutp rfoutn vcc 0 iref1 iref2 trim3 trim2 trim1 trim0 lowgain dlna
