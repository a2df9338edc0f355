* photodiode bench model: deep n-well to substrate junction, cathode on vpd
* 6.17 uA per mW/cm2 (3.7 uA at 0.6, 15 uA at 2.43); n = 1 diode with 0.50 V open
* circuit at 15 uA and 27 C (default EG and XTI, about 0.40 V at 70 C); 200 pF
* light rises at t_light and falls at t_dark, each over t_edge

.subckt photodiode cathode anode params: irradiance=2.43 t_light=1n t_edge=1u t_dark=1
Ilight cathode anode pwl(0 0 {t_light} 0 {t_light + t_edge} {6.17u * irradiance}
+ {t_dark} {6.17u * irradiance} {t_dark + t_edge} 0)
Djunction anode cathode photojunction
Cjunction anode cathode 200p
.model photojunction d(is=6.035e-14 n=1)
.ends photodiode
