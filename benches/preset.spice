* mudqvco gate bias preset

* hold each gate level at its preset through the operating point, then let it go
* The tuning gates take their level at the operating point, so a preset by the
* shift that start-up brings lets them start where they will settle.
.param vgb1_preset = 0
.param vgb2_preset = 0
.param vgb3_preset = 0
.param preset_on = 0
bpreset1 xdut.vgb1 0 i = {preset_on} * (time <= 0 ? 1 : 0) * (v(xdut.vgb1) - {vgb1_preset})
bpreset2 xdut.vgb2 0 i = {preset_on} * (time <= 0 ? 1 : 0) * (v(xdut.vgb2) - {vgb2_preset})
bpreset3 xdut.vgb3 0 i = {preset_on} * (time <= 0 ? 1 : 0) * (v(xdut.vgb3) - {vgb3_preset})
