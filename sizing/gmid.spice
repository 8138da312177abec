gm/Id tables of nfet_01v8 and pfet_01v8 at V_DS = 0.9 V
* Run from the run folder with -D kit=LIBRARY -D tables=FOLDER.
* Each table is FOLDER/TYPE_CORNER_L.txt with columns
* vgs id_w gm_id ft gds_id cgg_w gmb_id, in V, A/um, 1/V, Hz, 1/V, F/um, 1/V.
* FOLDER/noise_TYPE_CORNER_L.txt holds the drain current noise densities
* (A^2/Hz) at V_GS = 0.8 V for nfets and 1.15 V for pfets, total, channel
* thermal and flicker, and FOLDER/bias_TYPE_CORNER_L.txt the id and gm there.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
set width = 4
set corners = ( tt ss ff )
compose temperatures values 27 125 (-40)
set lengths = ( 0.15 0.3 0.5 1 )
let corner_index = 0

foreach corner $corners
    let temperature = temperatures[corner_index]
    let corner_index = corner_index + 1

    * DEVICES AT THIS CORNER
    circbyline gm/Id sweep
    circbyline .lib $kit $corner
    circbyline .temp $&temperature
    circbyline .param length=0.15
    circbyline vdn dn 0 0.9
    circbyline vgn gn 0 dc 0 ac 1
    circbyline xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=$width l=length
    circbyline vsp sp 0 1.8
    circbyline vdp dp 0 0.9
    circbyline vsgp sp gp dc 0 ac 1
    circbyline xp dp gp sp sp sky130_fd_pr__pfet_01v8 w=$width l=length
    circbyline hn noisen 0 vdn 1
    circbyline hp noisep 0 vdp 1
    circbyline .end

    foreach length $lengths
        alterparam length=$length
        reset
        save all @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm]
        save @m.xn.msky130_fd_pr__nfet_01v8[gds] @m.xn.msky130_fd_pr__nfet_01v8[cgg]
        save @m.xn.msky130_fd_pr__nfet_01v8[gmbs]
        save @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm]
        save @m.xp.msky130_fd_pr__pfet_01v8[gds] @m.xp.msky130_fd_pr__pfet_01v8[cgg]
        save @m.xp.msky130_fd_pr__pfet_01v8[gmbs]

        * NFET
        dc vgn 0.2 1.8 0.005
        let id = abs(@m.xn.msky130_fd_pr__nfet_01v8[id])
        let vgs = v(gn)
        let id_w = id / $width
        let gm_id = @m.xn.msky130_fd_pr__nfet_01v8[gm] / id
        let ft = @m.xn.msky130_fd_pr__nfet_01v8[gm] / (2 * pi * @m.xn.msky130_fd_pr__nfet_01v8[cgg])
        let gds_id = @m.xn.msky130_fd_pr__nfet_01v8[gds] / id
        let cgg_w = @m.xn.msky130_fd_pr__nfet_01v8[cgg] / $width
        let gmb_id = @m.xn.msky130_fd_pr__nfet_01v8[gmbs] / id
        wrdata $tables/nfet_{$corner}_{$length}.txt vgs id_w gm_id ft gds_id cgg_w gmb_id

        * PFET
        dc vsgp 0.2 1.8 0.005
        let id = abs(@m.xp.msky130_fd_pr__pfet_01v8[id])
        let vgs = v(sp) - v(gp)
        let id_w = id / $width
        let gm_id = @m.xp.msky130_fd_pr__pfet_01v8[gm] / id
        let ft = @m.xp.msky130_fd_pr__pfet_01v8[gm] / (2 * pi * @m.xp.msky130_fd_pr__pfet_01v8[cgg])
        let gds_id = @m.xp.msky130_fd_pr__pfet_01v8[gds] / id
        let cgg_w = @m.xp.msky130_fd_pr__pfet_01v8[cgg] / $width
        let gmb_id = @m.xp.msky130_fd_pr__pfet_01v8[gmbs] / id
        wrdata $tables/pfet_{$corner}_{$length}.txt vgs id_w gm_id ft gds_id cgg_w gmb_id

        * NOISE AT ONE BIAS
        alter vgn dc=0.8
        alter vsgp dc=1.15
        op
        let id = abs(@m.xn.msky130_fd_pr__nfet_01v8[id])
        let gm = @m.xn.msky130_fd_pr__nfet_01v8[gm]
        wrdata $tables/bias_nfet_{$corner}_{$length}.txt id gm
        let id = abs(@m.xp.msky130_fd_pr__pfet_01v8[id])
        let gm = @m.xp.msky130_fd_pr__pfet_01v8[gm]
        wrdata $tables/bias_pfet_{$corner}_{$length}.txt id gm
        noise v(noisen) vgn dec 1 1e3 1e9 1
        setplot previous
        let total = onoise_spectrum^2
        let thermal = onoise.m.xn.msky130_fd_pr__nfet_01v8.id^2
        let flicker = onoise.m.xn.msky130_fd_pr__nfet_01v8.1overf^2
        wrdata $tables/noise_nfet_{$corner}_{$length}.txt total thermal flicker
        noise v(noisep) vsgp dec 1 1e3 1e9 1
        setplot previous
        let total = onoise_spectrum^2
        let thermal = onoise.m.xp.msky130_fd_pr__pfet_01v8.id^2
        let flicker = onoise.m.xp.msky130_fd_pr__pfet_01v8.1overf^2
        wrdata $tables/noise_pfet_{$corner}_{$length}.txt total thermal flicker
        alter vgn dc=0
        alter vsgp dc=0
        destroy all
    end
    remcirc
end
echo "gmid = done"
.endc
.end
