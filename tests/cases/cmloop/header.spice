* corner header of the stand-in: typical MOS models, found on the kit's sourcepath, and the supply
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
