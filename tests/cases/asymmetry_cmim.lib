* cap_cmim model and corners, from the kit's capacitor libraries

.model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)

.LIB cap_typ
.param cap_carea = 1.5E-15
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.65E-15
.ENDL cap_wcs
