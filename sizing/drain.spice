Drain tables of nfet_01v8 and pfet_01v8 over V_GS and V_DS at one corner
* Run from the run folder with -D kit=LIBRARY -D tables=FOLDER
* -D process=PROCESS -D temperature=CELSIUS. One corner a run, because
* each further corner loaded into one ngspice takes longer than the last.
* Each table is FOLDER/drain_TYPE_PROCESS_TEMPERATURE_L.txt with columns
* vgs vds id_w gm_id gmb_id, in V, V, A/um, 1/V, 1/V, the source and body at
* zero, V_GS from 0.3 to 1.6 V in steps of 5 mV and V_DS from 0.1 to 1.8 V
* in steps of 0.1 V. For pfets vgs and vds are V_SG and V_SD. Both types
* have lengths 0.15, 0.5 and 1 um. The nfet also has tables
* FOLDER/drain_nfet_unit_PROCESS_TEMPERATURE_L.txt at the 1.4 um finger of
* the nfet mirrors, unit_n_w, whose threshold differs from the 4 um one's.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
set width = 4
set unit = 1.4
set lengths = ( 0.15 0.5 1 )

* DEVICES AT THIS CORNER
* The pfet's source follows the nfet's gate and its drain lies the
* nfet's V_DS below, so one sweep gives both tables.
circbyline drain sweep
circbyline .lib $kit $process
circbyline .temp $temperature
circbyline .param length=0.15
circbyline vdn dn 0 0.9
circbyline vgn gn 0 0
circbyline xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=$width l=length
circbyline xu dn gn 0 0 sky130_fd_pr__nfet_01v8 w=$unit l=length
circbyline esource sp 0 gn 0 1
circbyline edrain sp dp dn 0 1
circbyline xp dp 0 sp sp sky130_fd_pr__pfet_01v8 w=$width l=length
circbyline .end

foreach length $lengths
    alterparam length=$length
    reset
    save v(gn) v(dn) @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm]
    save @m.xn.msky130_fd_pr__nfet_01v8[gmbs] @m.xp.msky130_fd_pr__pfet_01v8[id]
    save @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gmbs]
    save @m.xu.msky130_fd_pr__nfet_01v8[id] @m.xu.msky130_fd_pr__nfet_01v8[gm]
    save @m.xu.msky130_fd_pr__nfet_01v8[gmbs]
    dc vgn 0.3 1.6 0.005 vdn 0.1 1.8 0.1
    let vgs = v(gn)
    let vds = v(dn)

    * NFET
    let id = abs(@m.xn.msky130_fd_pr__nfet_01v8[id])
    let id_w = id / $width
    let gm_id = @m.xn.msky130_fd_pr__nfet_01v8[gm] / id
    let gmb_id = @m.xn.msky130_fd_pr__nfet_01v8[gmbs] / id
    wrdata $tables/drain_nfet_{$process}_{$temperature}_{$length}.txt vgs vds id_w gm_id gmb_id

    * NFET OF THE UNIT FINGER
    let id = abs(@m.xu.msky130_fd_pr__nfet_01v8[id])
    let id_w = id / $unit
    let gm_id = @m.xu.msky130_fd_pr__nfet_01v8[gm] / id
    let gmb_id = @m.xu.msky130_fd_pr__nfet_01v8[gmbs] / id
    wrdata $tables/drain_nfet_unit_{$process}_{$temperature}_{$length}.txt vgs vds id_w gm_id gmb_id

    * PFET
    let id = abs(@m.xp.msky130_fd_pr__pfet_01v8[id])
    let id_w = id / $width
    let gm_id = @m.xp.msky130_fd_pr__pfet_01v8[gm] / id
    let gmb_id = @m.xp.msky130_fd_pr__pfet_01v8[gmbs] / id
    wrdata $tables/drain_pfet_{$process}_{$temperature}_{$length}.txt vgs vds id_w gm_id gmb_id
    destroy all
end
echo "drain = done"
.endc
.end
