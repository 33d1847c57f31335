* The cells of bench regulation
* ldo_ota, extracted by Magic
.subckt ldo_ota A
.ends
