kragap operating points at -40, 27 and 125 C
.include kit_tt.spice
.include kragap_cells.spice
.include kragap_fixture.spice
.include kragap_nodeset.spice
.param vdd=3.3
.param tstart=27
.options method=gear reltol=1e-5
.csparam tstart={tstart}

vsupply supply 0 {vdd}

* meas/post.tcl temp reads temp.dat: temperature, VREF, VTEMP, VA at -40, 27 and 125 C
* only, so its box and line span those three points. Each point ends a walk of eight
* equal steps out from the operating point at tstart (the corner's temperature or
* 100 C, whichever is lower), where the node sets were taken, so no operating point is
* solved far from its seed. The steps are exact in binary for tstart at -40, 27 or
* 100 C. A walk of one point gives scalars, which cannot be indexed.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach target -40 27 125
    let step = ($target - tstart) / 8
    if step = 0
        let step = 1
    end
    dc temp $&tstart $target $&step
    let last = length(v(vref)) - 1
    if last = 0
        let temperature_end = "temp-sweep"
        let vref_end = v(vref)
        let vtemp_end = v(vtemp)
        let va_end = v(xdut.va)
    else
        let temperature_end = "temp-sweep"[last]
        let vref_end = v(vref)[last]
        let vtemp_end = v(vtemp)[last]
        let va_end = v(xdut.va)[last]
    end
end

* the three ends in a plot of their own
setplot new
let temperature = vector(3)
let vref = vector(3)
let vtemp = vector(3)
let va = vector(3)
let index = 0
foreach walk dc1 dc2 dc3
    let temperature[index] = {$walk}.temperature_end
    let vref[index] = {$walk}.vref_end
    let vtemp[index] = {$walk}.vtemp_end
    let va[index] = {$walk}.va_end
    let index = index + 1
end
setscale temperature
wrdata temp.dat vref vtemp va
.endc
.end
