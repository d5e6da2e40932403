* Filter capacitor

.subckt cfilt TOP BOT

* eight equal units of 1.25 pF for a common-centroid array
XC1 TOP BOT cap_cmim w=28.82u l=28.82u m=1
XC2 TOP BOT cap_cmim w=28.82u l=28.82u m=1
XC3 TOP BOT cap_cmim w=28.82u l=28.82u m=1
XC4 TOP BOT cap_cmim w=28.82u l=28.82u m=1
XC5 TOP BOT cap_cmim w=28.82u l=28.82u m=1
XC6 TOP BOT cap_cmim w=28.82u l=28.82u m=1
XC7 TOP BOT cap_cmim w=28.82u l=28.82u m=1
XC8 TOP BOT cap_cmim w=28.82u l=28.82u m=1
.ends cfilt
