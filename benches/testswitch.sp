* testswitch: the test channel switched on and off, PTAT then bias, and the kick it gives VREF and the bias outputs
.include macro_loads.spice

* supplies through their source impedance; VDD first, then VDDL inside a reset
vvdd vdd_src 0 pwl(0 0 1u 0 11u {vdd})
rvdd vdd_src vdd 10
vvddl vddl_src 0 pwl(0 0 20u 0 30u {vddl})
rvddl vddl_src vddl 10
vrst_n rst_n_src 0 pwl(0 {vddl} 15u {vddl} 15.002u 0 35u 0 35.002u {vddl})
rrst_n rst_n_src rstn_l 2k

* sel lines as the controller drives them, in the order of the production test:
* PTAT at 70 us, off at 100 us, bias at 130 us, off at 160 us
vsel1 sel1_src 0 pwl(0 0 70u 0 70.002u {vddl} 100u {vddl} 100.002u 0 130u 0 130.002u {vddl} 160u {vddl} 160.002u 0)
vsel0 sel0_src 0 pwl(0 0 130u 0 130.002u {vddl} 160u {vddl} 160.002u 0)
rsel1 sel1_src sel1_l 2k
rsel0 sel0_src sel0_l 2k

* the other lines of the test word held low
rovr ovr_l 0 2k
rtv0 tv0_l 0 2k
rtv1 tv1_l 0 2k
rtv2 tv2_l 0 2k
rtv3 tv3_l 0 2k
rsuoff suoff_l 0 2k

* TRIM pins at code 0
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 0 10k

* CURV pin strapped low: mode 0
rcurv curv 0 10k

* tester's 1 V force on ATEST through its relay, closed from 125 to 170 us, so
* the bias channel is selected and left only while ATEST is held
vforce force 0 1
vforce_on force_on 0 pwl(0 0 125u 0 125.1u 1 170u 1 170.1u 0)
sforce force atest force_on 0 relay
.model relay sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
set num_threads=1
save vref i(vib0) i(vib1) i(vib2) i(vib3)
tran 10n 190u 0 100n

* largest departure from the settled value in the 25 us after each switching edge
let vref_departure_pct = 0
let ibias_departure_pct = 0
foreach edge 70 100 130 160
  let from_s = ($edge - 8) * 1e-6
  let to_s = ($edge - 1) * 1e-6
  let edge_s = $edge * 1e-6
  let end_s = ($edge + 25) * 1e-6
  foreach signal v(vref) i(vib0) i(vib1) i(vib2) i(vib3)
    meas tran settled avg $signal from=$&from_s to=$&to_s > /dev/null
    meas tran highest max $signal from=$&edge_s to=$&end_s > /dev/null
    meas tran lowest min $signal from=$&edge_s to=$&end_s > /dev/null
    let departure = 100 * max(abs(highest - settled), abs(settled - lowest)) / abs(settled)
    if $signal eq v(vref)
      let vref_departure_pct = max(vref_departure_pct, departure)
    else
      let ibias_departure_pct = max(ibias_departure_pct, departure)
    end
  end
end
print vref_departure_pct ibias_departure_pct
.endc
.end
