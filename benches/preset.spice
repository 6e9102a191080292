* mudqvco gate bias preset

* hold vgb at vgb_preset through the operating point, then let it go
* The tuning gates take vgb's level at the operating point, so a preset by the
* shift that start-up brings lets them start where they will settle.
.param vgb_preset = 0
.param preset_on = 0
bpreset xdut.vgb 0 i = {preset_on} * (time <= 0 ? 1 : 0) * (v(xdut.vgb) - {vgb_preset})
