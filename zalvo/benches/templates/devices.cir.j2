{% include "_head.j2" %}

* Single-device currents for the hand analysis (docs/limits.md): off current at Vgs = 0,
* Vds = VDD, and on current at |Vgs| = |Vds| = VDD, for W = {{ w }} um and each length.
VDD vdd 0 {vdd}
{% for l in lengths %}
VNOFF{{ loop.index }} vdd dnoff{{ loop.index }} 0
XNOFF{{ loop.index }} dnoff{{ loop.index }} 0 0 0 sg13_hv_nmos w={{ w }}u l={{ l }}u ng=1 m=1
VNON{{ loop.index }} vdd dnon{{ loop.index }} 0
XNON{{ loop.index }} dnon{{ loop.index }} vdd 0 0 sg13_hv_nmos w={{ w }}u l={{ l }}u ng=1 m=1
VPOFF{{ loop.index }} dpoff{{ loop.index }} 0 0
XPOFF{{ loop.index }} dpoff{{ loop.index }} vdd vdd vdd sg13_hv_pmos w={{ w }}u l={{ l }}u ng=1 m=1
VPON{{ loop.index }} dpon{{ loop.index }} 0 0
XPON{{ loop.index }} dpon{{ loop.index }} 0 vdd vdd sg13_hv_pmos w={{ w }}u l={{ l }}u ng=1 m=1
{% endfor %}
* Off leakage of wide devices split by path (drain-channel-source vs drain-body: junction and
* gate-induced drain leakage), for W = {{ wide }} um, and a two-device stack of the same devices
{% for l in lengths %}
XWN{{ loop.index }} vdd 0 0 0 sg13_hv_nmos w={{ wide }}u l={{ l }}u ng=1 m=1
XWP{{ loop.index }} 0 vdd vdd vdd sg13_hv_pmos w={{ wide }}u l={{ l }}u ng=1 m=1
VSN{{ loop.index }} vdd dsn{{ loop.index }} 0
XSN{{ loop.index }}a dsn{{ loop.index }} 0 msn{{ loop.index }} 0 sg13_hv_nmos w={{ wide }}u l={{ l }}u ng=1 m=1
XSN{{ loop.index }}b msn{{ loop.index }} 0 0 0 sg13_hv_nmos w={{ wide }}u l={{ l }}u ng=1 m=1
VSP{{ loop.index }} dsp{{ loop.index }} 0 0
XSP{{ loop.index }}a dsp{{ loop.index }} vdd msp{{ loop.index }} vdd sg13_hv_pmos w={{ wide }}u l={{ l }}u ng=1 m=1
XSP{{ loop.index }}b msp{{ loop.index }} vdd vdd vdd sg13_hv_pmos w={{ wide }}u l={{ l }}u ng=1 m=1
{% endfor %}
* FO4 inverter chain with unit logic devices (periphery sizes), for gate delays
.subckt inv a y vdd
XP y a vdd vdd sg13_hv_pmos w={{ inv_p.w }}u l={{ inv_p.l }}u ng=1 m=1
XN y a 0 0 sg13_hv_nmos w={{ inv_n.w }}u l={{ inv_n.l }}u ng=1 m=1
.ends inv
VIN in 0 PULSE(0 {vdd} 1n 50p 50p 10n 20n)
X1 in a vdd inv
X2 a b vdd inv m=4
X3 b c vdd inv m=16
X4 c d vdd inv m=64

.control
set noaskquit
op
{% for l in lengths %}
let inoff{{ loop.index }} = i(VNOFF{{ loop.index }})
let inon{{ loop.index }} = i(VNON{{ loop.index }})
let ipoff{{ loop.index }} = i(VPOFF{{ loop.index }})
let ipon{{ loop.index }} = i(VPON{{ loop.index }})
echo @ inoff{{ loop.index }} $&inoff{{ loop.index }}
echo @ inon{{ loop.index }} $&inon{{ loop.index }}
echo @ ipoff{{ loop.index }} $&ipoff{{ loop.index }}
echo @ ipon{{ loop.index }} $&ipon{{ loop.index }}
let wnch{{ loop.index }} = @n.xwn{{ loop.index }}.nsg13_hv_nmos[ids]
let wnjd{{ loop.index }} = @n.xwn{{ loop.index }}.nsg13_hv_nmos[idb]
let wpch{{ loop.index }} = @n.xwp{{ loop.index }}.nsg13_hv_pmos[ids]
let wpjd{{ loop.index }} = @n.xwp{{ loop.index }}.nsg13_hv_pmos[idb]
let snst{{ loop.index }} = i(VSN{{ loop.index }})
let spst{{ loop.index }} = i(VSP{{ loop.index }})
echo @ wnch{{ loop.index }} $&wnch{{ loop.index }}
echo @ wnjd{{ loop.index }} $&wnjd{{ loop.index }}
echo @ wpch{{ loop.index }} $&wpch{{ loop.index }}
echo @ wpjd{{ loop.index }} $&wpjd{{ loop.index }}
echo @ snst{{ loop.index }} $&snst{{ loop.index }}
echo @ spst{{ loop.index }} $&spst{{ loop.index }}
{% endfor %}
tran 5p 20n
meas tran tpf trig v(a) val={{ corner.vdd / 2 }} fall=1 targ v(b) val={{ corner.vdd / 2 }} rise=1
meas tran tpr trig v(a) val={{ corner.vdd / 2 }} rise=1 targ v(b) val={{ corner.vdd / 2 }} fall=1
echo @ tpf $&tpf
echo @ tpr $&tpr
.endc
.end
