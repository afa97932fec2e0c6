* zampt core and bias start-up from fast and slow supply ramps

* supplies, 1 us and 1 ms ramps through 1 ohm
vsf sf 0 pwl(0 0 1u {vdd})
rsf sf vddf 1
vsl sl 0 pwl(0 0 1m {vdd})
rsl sl vdds 1

* fast ramp copy, with ammeters into each cell
vpf vddf vpf 0
vbf vddf vbf 0
xpf vpf 0 vhif vlof vbpf vbpf zampt_ptat
xbf vbf 0 vbpf vcmf iotaf zampt_bias
vif iotaf_l iotaf 0
xlf iotaf_l iotaf_l vddf vddf sg13_lv_pmos w=2u l=2u
xcmf vcmf 0 cap_cmim w=25.7e-6 l=25.7e-6 m=1

* slow ramp copy
vps vdds vps 0
vbs vdds vbs 0
xps vps 0 vhis vlos vbps vbps zampt_ptat
xbs vbs 0 vbps vcms iotas zampt_bias
vis iotas_l iotas 0
xls iotas_l iotas_l vdds vdds sg13_lv_pmos w=2u l=2u
xcms vcms 0 cap_cmim w=25.7e-6 l=25.7e-6 m=1

* sampling capacitors of the channel, six 150 fF units on each core output
xshf1 vhif 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xshf2 vhif 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xshf3 vhif 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xshf4 vhif 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xshf5 vhif 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xshf6 vhif 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xslf1 vlof 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xslf2 vlof 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xslf3 vlof 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xslf4 vlof 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xslf5 vlof 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xslf6 vlof 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xshs1 vhis 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xshs2 vhis 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xshs3 vhis 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xshs4 vhis 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xshs5 vhis 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xshs6 vhis 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsls1 vlos 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsls2 vlos 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsls3 vlos 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsls4 vlos 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsls5 vlos 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsls6 vlos 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1

* thermal voltage at the bench temperature
but ut 0 v=8.617333e-5*(temper+273.15)

.option method=gear reltol=1e-4
.tran 20n 1.6m 0 1u uic

.control
save v(vddf) v(vdds) i(vpf) i(vps) i(vbf) i(vbs) i(vif) i(vis) v(vhif) v(vlof) v(vcmf) v(vhis) v(vlos) v(vcms)
save v(xpf.d1) v(xpf.d2) v(xps.d1) v(xps.d2) v(xpf.src) v(xps.src) v(ut)
save @n.xpf.xmj.nsg13_lv_pmos[ids] @n.xps.xmj.nsg13_lv_pmos[ids] @n.xpf.xmj.nsg13_lv_pmos[idb] @n.xps.xmj.nsg13_lv_pmos[idb]
save @n.xpf.xmj.nsg13_lv_pmos[igd] @n.xps.xmj.nsg13_lv_pmos[igd]
run
echo "progress: transient done"

* settled values from the last 50 us
let ipf=i(vpf)
let ips=i(vps)
meas tran ipf_end avg ipf from=1.55m to=1.6m
meas tran ips_end avg ips from=1.55m to=1.6m

* time of the last excursion beyond 5 % of the settled core current
let outf=abs(ipf-ipf_end) gt 0.05*ipf_end
let outs=abs(ips-ips_end) gt 0.05*ips_end
let fast_us=vecmax(outf*time)*1e6
let slow_us=vecmax(outs*time)*1e6

* lowest drain-source voltage of the core pair in UT once started, over both ramps
let tf=fast_us*1e-6
let ts=slow_us*1e-6
let onf=time gt tf
let ons=time gt ts
let vdf=(min(v(xpf.d1),v(xpf.d2))-v(xpf.src))/v(ut)
let vds=(min(v(xps.d1),v(xps.d2))-v(xps.src))/v(ut)
let vds_min_ut=min(vecmin(vdf+1e3*(1-onf)),vecmin(vds+1e3*(1-ons)))

* lowest gate voltage of M1 above vss once started, over both ramps
let vlf=v(vlof)*1e3
let vls=v(vlos)*1e3
let vlo_min_mv=min(vecmin(vlf+1e6*(1-onf)),vecmin(vls+1e6*(1-ons)))

* injector current left in the core once started: channel, drain junction and gate parts
let jf=abs(@n.xpf.xmj.nsg13_lv_pmos[ids])+abs(@n.xpf.xmj.nsg13_lv_pmos[idb])+abs(@n.xpf.xmj.nsg13_lv_pmos[igd])
let js=abs(@n.xps.xmj.nsg13_lv_pmos[ids])+abs(@n.xps.xmj.nsg13_lv_pmos[idb])+abs(@n.xps.xmj.nsg13_lv_pmos[igd])
meas tran jf_end max jf from=1.5m to=1.6m
meas tran js_end max js from=1.5m to=1.6m
let residual_na=max(jf_end,js_end)*1e9

* settled operating point of the slow copy
let dvs=v(vhis)-v(vlos)
meas tran dv_end avg dvs from=1.55m to=1.6m
meas tran dvf_end avg v(vhif) from=1.55m to=1.6m
meas tran dlf_end avg v(vlof) from=1.55m to=1.6m
let ibs=i(vbs)
meas tran ib_end avg ibs from=1.55m to=1.6m
meas tran vcm_end avg v(vcms) from=1.55m to=1.6m
meas tran iota_end avg i(vis) from=1.55m to=1.6m
let dv_mv=dv_end*1e3
let dv_fast_mv=(dvf_end-dlf_end)*1e3
let idd_ptat_ua=ips_end*1e6
let idd_bias_ua=ib_end*1e6
let vcm_v=vcm_end
let iota_na=iota_end*1e9

echo "fast_us = $&fast_us"
echo "slow_us = $&slow_us"
echo "residual_na = $&residual_na"
echo "vds_min_ut = $&vds_min_ut"
echo "vlo_min_mv = $&vlo_min_mv"
echo "dv_mv = $&dv_mv"
echo "dv_fast_mv = $&dv_fast_mv"
echo "idd_ptat_ua = $&idd_ptat_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "vcm_v = $&vcm_v"
echo "iota_na = $&iota_na"
.endc
.end
