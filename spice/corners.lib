* Bospur corner sets: one section per named corner, so a bench selects every
* device family with a single `.lib corners.lib <corner>` line.
*   tt : typical everything
*   ss : slow MOS, worst-case HBT (higher junction C, lower fT), high-R resistors
*        (res_wcs: rppd 260 -> higher sheet), worst-case (higher) MIM C.
*        These move the same way for our circuits: less current, lower frequency.
*   ff : fast MOS, best-case HBT, low-R resistors, low MIM C.
*   mc : typical means with the kit's mismatch models (instance mm_ok=1 by
*        default); each sample is drawn by ngspice's agauss() after `setseed`.
* The kit's corner files are found through the sourcepath set in .spiceinit.

.LIB tt
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.ENDL tt

.LIB ss
.lib cornerMOSlv.lib mos_ss
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.ENDL ss

.LIB ff
.lib cornerMOSlv.lib mos_ff
.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.ENDL ff

.LIB mc
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.ENDL mc
