* The reference's start-up acts only in a transient, so an operating point is guided to the
* running branch, which at ss_hot 10 Gohm to the NMOS diode alone does not reach.
.nodeset v(xbias.vbn)=0.7 v(xbias.vbp)=0.6 v(xbias.vbpc)=0.3 v(xbias.startup)=0
