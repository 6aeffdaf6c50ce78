v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {delay line: each stage is pulled back by clk or clk_b, so the whole line returns within a gate delay of the falling edge and is still on the next rising edge} -80 -1480 0 0 0.2 0.2 {}
T {first stages, long n or p devices delay the rising edge only} -80 -1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1300 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1330 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 20 -1270 0 0 {name=l201 lab=s1_b}
C {lab_pin.sym} -20 -1300 0 0 {name=l202 lab=clk}
C {lab_pin.sym} 20 -1300 0 0 {name=l203 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=MN1 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l204 lab=s1_b}
C {lab_pin.sym} 20 -970 0 0 {name=l205 lab=vss}
C {lab_pin.sym} -20 -1000 0 0 {name=l206 lab=clk}
C {lab_pin.sym} 20 -1000 0 0 {name=l207 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -1300 0 0 {name=MP2 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -1330 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 260 -1270 0 0 {name=l209 lab=s2}
C {lab_pin.sym} 220 -1300 0 0 {name=l210 lab=s1_b}
C {lab_pin.sym} 260 -1300 0 0 {name=l211 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -1000 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -1030 0 0 {name=l212 lab=s2}
C {lab_pin.sym} 260 -970 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 220 -1000 0 0 {name=l214 lab=s1_b}
C {lab_pin.sym} 260 -1000 0 0 {name=l215 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -850 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -880 0 0 {name=l216 lab=s2}
C {lab_pin.sym} 260 -820 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 220 -850 0 0 {name=l218 lab=clk_b}
C {lab_pin.sym} 260 -850 0 0 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -1300 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -1330 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 500 -1270 0 0 {name=l221 lab=s2_b}
C {lab_pin.sym} 460 -1300 0 0 {name=l222 lab=s2}
C {lab_pin.sym} 500 -1300 0 0 {name=l223 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -1150 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -1180 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 500 -1120 0 0 {name=l225 lab=s2_b}
C {lab_pin.sym} 460 -1150 0 0 {name=l226 lab=clk}
C {lab_pin.sym} 500 -1150 0 0 {name=l227 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -1000 0 0 {name=MN4 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -1030 0 0 {name=l228 lab=s2_b}
C {lab_pin.sym} 500 -970 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 460 -1000 0 0 {name=l230 lab=s2}
C {lab_pin.sym} 500 -1000 0 0 {name=l231 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -1300 0 0 {name=MP5 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -1330 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 740 -1270 0 0 {name=l233 lab=s3}
C {lab_pin.sym} 700 -1300 0 0 {name=l234 lab=s2_b}
C {lab_pin.sym} 740 -1300 0 0 {name=l235 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -1000 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -1030 0 0 {name=l236 lab=s3}
C {lab_pin.sym} 740 -970 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 700 -1000 0 0 {name=l238 lab=s2_b}
C {lab_pin.sym} 740 -1000 0 0 {name=l239 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -850 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -880 0 0 {name=l240 lab=s3}
C {lab_pin.sym} 740 -820 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 700 -850 0 0 {name=l242 lab=clk_b}
C {lab_pin.sym} 740 -850 0 0 {name=l243 lab=vss}
T {slow stages, about 2 ns each} 920 -1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -1300 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -1330 0 0 {name=l244 lab=vdd}
C {lab_pin.sym} 980 -1270 0 0 {name=l245 lab=r1}
C {lab_pin.sym} 940 -1300 0 0 {name=l246 lab=s3}
C {lab_pin.sym} 980 -1300 0 0 {name=l247 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -1150 0 0 {name=MP7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -1180 0 0 {name=l248 lab=vdd}
C {lab_pin.sym} 980 -1120 0 0 {name=l249 lab=r1}
C {lab_pin.sym} 940 -1150 0 0 {name=l250 lab=clk}
C {lab_pin.sym} 980 -1150 0 0 {name=l251 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -1000 0 0 {name=MN7 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -1030 0 0 {name=l252 lab=r1}
C {lab_pin.sym} 980 -970 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 940 -1000 0 0 {name=l254 lab=s3}
C {lab_pin.sym} 980 -1000 0 0 {name=l255 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 -900 0 0 {name=CR1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -930 0 0 {name=l256 lab=r1}
C {lab_pin.sym} 1080 -870 0 0 {name=l257 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1300 0 0 {name=MP8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1330 0 0 {name=l258 lab=vdd}
C {lab_pin.sym} 1220 -1270 0 0 {name=l259 lab=q1}
C {lab_pin.sym} 1180 -1300 0 0 {name=l260 lab=r1}
C {lab_pin.sym} 1220 -1300 0 0 {name=l261 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1000 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 0 {name=l262 lab=q1}
C {lab_pin.sym} 1220 -970 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1180 -1000 0 0 {name=l264 lab=r1}
C {lab_pin.sym} 1220 -1000 0 0 {name=l265 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -850 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -880 0 0 {name=l266 lab=q1}
C {lab_pin.sym} 1220 -820 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 1180 -850 0 0 {name=l268 lab=clk_b}
C {lab_pin.sym} 1220 -850 0 0 {name=l269 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -1300 0 0 {name=MP9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -1330 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 1460 -1270 0 0 {name=l271 lab=r2}
C {lab_pin.sym} 1420 -1300 0 0 {name=l272 lab=q1}
C {lab_pin.sym} 1460 -1300 0 0 {name=l273 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -1150 0 0 {name=MP10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -1180 0 0 {name=l274 lab=vdd}
C {lab_pin.sym} 1460 -1120 0 0 {name=l275 lab=r2}
C {lab_pin.sym} 1420 -1150 0 0 {name=l276 lab=clk}
C {lab_pin.sym} 1460 -1150 0 0 {name=l277 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -1000 0 0 {name=MN10 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -1030 0 0 {name=l278 lab=r2}
C {lab_pin.sym} 1460 -970 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1420 -1000 0 0 {name=l280 lab=q1}
C {lab_pin.sym} 1460 -1000 0 0 {name=l281 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 -900 0 0 {name=CR2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -930 0 0 {name=l282 lab=r2}
C {lab_pin.sym} 1560 -870 0 0 {name=l283 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -1300 0 0 {name=MP11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -1330 0 0 {name=l284 lab=vdd}
C {lab_pin.sym} 1700 -1270 0 0 {name=l285 lab=e0}
C {lab_pin.sym} 1660 -1300 0 0 {name=l286 lab=r2}
C {lab_pin.sym} 1700 -1300 0 0 {name=l287 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -1000 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -1030 0 0 {name=l288 lab=e0}
C {lab_pin.sym} 1700 -970 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 1660 -1000 0 0 {name=l290 lab=r2}
C {lab_pin.sym} 1700 -1000 0 0 {name=l291 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -850 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -880 0 0 {name=l292 lab=e0}
C {lab_pin.sym} 1700 -820 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 1660 -850 0 0 {name=l294 lab=clk_b}
C {lab_pin.sym} 1700 -850 0 0 {name=l295 lab=vss}
T {closing stages} 1880 -1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -1300 0 0 {name=MP12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -1330 0 0 {name=l296 lab=vdd}
C {lab_pin.sym} 1940 -1270 0 0 {name=l297 lab=e0_b}
C {lab_pin.sym} 1900 -1300 0 0 {name=l298 lab=e0}
C {lab_pin.sym} 1940 -1300 0 0 {name=l299 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -1150 0 0 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -1180 0 0 {name=l300 lab=vdd}
C {lab_pin.sym} 1940 -1120 0 0 {name=l301 lab=e0_b}
C {lab_pin.sym} 1900 -1150 0 0 {name=l302 lab=clk}
C {lab_pin.sym} 1940 -1150 0 0 {name=l303 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -1000 0 0 {name=MN13 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -1030 0 0 {name=l304 lab=e0_b}
C {lab_pin.sym} 1940 -970 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 1900 -1000 0 0 {name=l306 lab=e0}
C {lab_pin.sym} 1940 -1000 0 0 {name=l307 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -1300 0 0 {name=MP14 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -1330 0 0 {name=l308 lab=vdd}
C {lab_pin.sym} 2180 -1270 0 0 {name=l309 lab=e1}
C {lab_pin.sym} 2140 -1300 0 0 {name=l310 lab=e0_b}
C {lab_pin.sym} 2180 -1300 0 0 {name=l311 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -1000 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -1030 0 0 {name=l312 lab=e1}
C {lab_pin.sym} 2180 -970 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 2140 -1000 0 0 {name=l314 lab=e0_b}
C {lab_pin.sym} 2180 -1000 0 0 {name=l315 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -850 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -880 0 0 {name=l316 lab=e1}
C {lab_pin.sym} 2180 -820 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 2140 -850 0 0 {name=l318 lab=clk_b}
C {lab_pin.sym} 2180 -850 0 0 {name=l319 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1300 0 0 {name=MP15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1330 0 0 {name=l320 lab=vdd}
C {lab_pin.sym} 2420 -1270 0 0 {name=l321 lab=e1_b}
C {lab_pin.sym} 2380 -1300 0 0 {name=l322 lab=e1}
C {lab_pin.sym} 2420 -1300 0 0 {name=l323 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1150 0 0 {name=MP16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1180 0 0 {name=l324 lab=vdd}
C {lab_pin.sym} 2420 -1120 0 0 {name=l325 lab=e1_b}
C {lab_pin.sym} 2380 -1150 0 0 {name=l326 lab=clk}
C {lab_pin.sym} 2420 -1150 0 0 {name=l327 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1000 0 0 {name=MN16 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -1030 0 0 {name=l328 lab=e1_b}
C {lab_pin.sym} 2420 -970 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 2380 -1000 0 0 {name=l330 lab=e1}
C {lab_pin.sym} 2420 -1000 0 0 {name=l331 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -1300 0 0 {name=MP17 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -1330 0 0 {name=l332 lab=vdd}
C {lab_pin.sym} 2660 -1270 0 0 {name=l333 lab=e2}
C {lab_pin.sym} 2620 -1300 0 0 {name=l334 lab=e1_b}
C {lab_pin.sym} 2660 -1300 0 0 {name=l335 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -1000 0 0 {name=MN17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -1030 0 0 {name=l336 lab=e2}
C {lab_pin.sym} 2660 -970 0 0 {name=l337 lab=vss}
C {lab_pin.sym} 2620 -1000 0 0 {name=l338 lab=e1_b}
C {lab_pin.sym} 2660 -1000 0 0 {name=l339 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -850 0 0 {name=MN18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -880 0 0 {name=l340 lab=e2}
C {lab_pin.sym} 2660 -820 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 2620 -850 0 0 {name=l342 lab=clk_b}
C {lab_pin.sym} 2660 -850 0 0 {name=l343 lab=vss}
T {blanking, nested so the zero switches open first and the sampling gates last} -80 -680 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -600 0 0 {name=xi0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -600 0 0 {name=l344 lab=clk}
C {lab_pin.sym} 40 -600 0 0 {name=l345 lab=clk_b}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 300 -600 0 0 {name=xb1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -620 0 0 {name=l346 lab=clk_b}
C {lab_pin.sym} 240 -580 0 0 {name=l347 lab=e2}
C {lab_pin.sym} 360 -600 0 0 {name=l348 lab=blank1}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 600 -600 0 0 {name=xb2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 -640 0 0 {name=l349 lab=clk_b}
C {lab_pin.sym} 540 -600 0 0 {name=l350 lab=s1_b}
C {lab_pin.sym} 540 -560 0 0 {name=l351 lab=e1}
C {lab_pin.sym} 660 -600 0 0 {name=l352 lab=blank2}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 900 -600 0 0 {name=xb3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 -640 0 0 {name=l353 lab=clk_b}
C {lab_pin.sym} 840 -600 0 0 {name=l354 lab=s2_b}
C {lab_pin.sym} 840 -560 0 0 {name=l355 lab=e0}
C {lab_pin.sym} 960 -600 0 0 {name=l356 lab=blank3}
T {controller clock, inside the shortest blank} -80 -80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 200 0 0 0 {name=xc VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 0 0 0 {name=l357 lab=s3}
C {lab_pin.sym} 240 0 0 0 {name=l358 lab=clk_ctrl}
T {bank a} -80 120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 200 0 0 {name=xalp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 180 0 0 {name=l52 lab=a_lp_n}
C {lab_pin.sym} -60 220 0 0 {name=l53 lab=blank3}
C {lab_pin.sym} 60 200 0 0 {name=l54 lab=a_lp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 200 0 0 {name=xalpb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 200 0 0 {name=l55 lab=a_lp}
C {lab_pin.sym} 240 200 0 0 {name=l56 lab=a_lp_b}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 200 0 0 {name=xalz[4:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 180 0 0 {name=l57 lab=a_lz_n[4:0]}
C {lab_pin.sym} 340 220 0 0 {name=l58 lab=blank1*5}
C {lab_pin.sym} 460 200 0 0 {name=l59 lab=a_lz[4:0]}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 200 0 0 {name=xals[4:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 180 0 0 {name=l60 lab=a_ls_n[4:0]}
C {lab_pin.sym} 540 220 0 0 {name=l61 lab=blank2*5}
C {lab_pin.sym} 660 200 0 0 {name=l62 lab=a_ls[4:0]}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 200 0 0 {name=xarz[4:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 940 180 0 0 {name=l65 lab=a_rz_n[4:0]}
C {lab_pin.sym} 940 220 0 0 {name=l66 lab=blank1*5}
C {lab_pin.sym} 1060 200 0 0 {name=l67 lab=a_rz[4:0]}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 200 0 0 {name=xars[4:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 180 0 0 {name=l68 lab=a_rs_n[4:0]}
C {lab_pin.sym} 1140 220 0 0 {name=l69 lab=blank2*5}
C {lab_pin.sym} 1260 200 0 0 {name=l70 lab=a_rs[4:0]}
T {bank b} -80 320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 400 0 0 {name=xblp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 380 0 0 {name=l73 lab=b_lp_n}
C {lab_pin.sym} -60 420 0 0 {name=l74 lab=blank3}
C {lab_pin.sym} 60 400 0 0 {name=l75 lab=b_lp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 400 0 0 {name=xblpb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 400 0 0 {name=l76 lab=b_lp}
C {lab_pin.sym} 240 400 0 0 {name=l77 lab=b_lp_b}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 400 0 0 {name=xblz[4:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 380 0 0 {name=l78 lab=b_lz_n[4:0]}
C {lab_pin.sym} 340 420 0 0 {name=l79 lab=blank1*5}
C {lab_pin.sym} 460 400 0 0 {name=l80 lab=b_lz[4:0]}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 400 0 0 {name=xbls[4:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 380 0 0 {name=l81 lab=b_ls_n[4:0]}
C {lab_pin.sym} 540 420 0 0 {name=l82 lab=blank2*5}
C {lab_pin.sym} 660 400 0 0 {name=l83 lab=b_ls[4:0]}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 400 0 0 {name=xbrz[4:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 940 380 0 0 {name=l86 lab=b_rz_n[4:0]}
C {lab_pin.sym} 940 420 0 0 {name=l87 lab=blank1*5}
C {lab_pin.sym} 1060 400 0 0 {name=l88 lab=b_rz[4:0]}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 400 0 0 {name=xbrs[4:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 380 0 0 {name=l89 lab=b_rs_n[4:0]}
C {lab_pin.sym} 1140 420 0 0 {name=l90 lab=blank2*5}
C {lab_pin.sym} 1260 400 0 0 {name=l91 lab=b_rs[4:0]}
T {zeroing switch opens first. The output switch follows the reset alone, so that the loop holds vout through every blank} -80 520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 600 0 0 {name=xpr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 580 0 0 {name=l94 lab=pga_rst_n}
C {lab_pin.sym} -60 620 0 0 {name=l95 lab=blank3}
C {lab_pin.sym} 60 600 0 0 {name=l96 lab=pga_rst}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 600 0 0 {name=xir VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 140 580 0 0 {name=l97 lab=int_rst_n}
C {lab_pin.sym} 140 620 0 0 {name=l98 lab=blank2}
C {lab_pin.sym} 260 600 0 0 {name=l99 lab=int_rst}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 600 0 0 {name=xiz VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 580 0 0 {name=l100 lab=int_rst_n}
C {lab_pin.sym} 340 620 0 0 {name=l101 lab=blank1}
C {lab_pin.sym} 460 600 0 0 {name=l102 lab=int_az}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 600 0 0 {name=xit VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 600 0 0 {name=l103 lab=int_rst_n}
C {lab_pin.sym} 640 600 0 0 {name=l104 lab=int_rst_t}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 600 0 0 {name=xio VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 600 0 0 {name=l105 lab=int_rst_t}
C {lab_pin.sym} 840 600 0 0 {name=l107 lab=int_o}
T {comparator evaluates while clk is low} 980 520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1100 600 0 0 {name=xcc VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 580 0 0 {name=l108 lab=strobe_n}
C {lab_pin.sym} 1040 620 0 0 {name=l109 lab=clk}
C {lab_pin.sym} 1160 600 0 0 {name=l110 lab=cmp_clk}
T {static controls} -80 720 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 800 0 0 {name=xt[5:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 800 0 0 {name=l111 lab=trim_n[5:0]}
C {lab_pin.sym} 40 800 0 0 {name=l112 lab=trim[5:0]}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 800 0 0 {name=xtb[5:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 800 0 0 {name=l113 lab=trim[5:0]}
C {lab_pin.sym} 240 800 0 0 {name=l114 lab=trim_b[5:0]}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 800 0 0 {name=xh VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 800 0 0 {name=l115 lab=half_n}
C {lab_pin.sym} 440 800 0 0 {name=l116 lab=half}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 800 0 0 {name=xhb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 800 0 0 {name=l117 lab=half}
C {lab_pin.sym} 640 800 0 0 {name=l118 lab=half_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 800 0 0 {name=xe VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 800 0 0 {name=l119 lab=exc_on_n}
C {lab_pin.sym} 840 800 0 0 {name=l120 lab=exc_dump_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 800 0 0 {name=xrs VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 800 0 0 {name=l121 lab=refsel_n}
C {lab_pin.sym} 1040 800 0 0 {name=l122 lab=mux_refr}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 800 0 0 {name=xrb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 800 0 0 {name=l123 lab=mux_refr}
C {lab_pin.sym} 1240 800 0 0 {name=l124 lab=mux_sense}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1000 0 0 {name=xes VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 980 0 0 {name=l125 lab=exc_dump_b}
C {lab_pin.sym} -60 1020 0 0 {name=l126 lab=mux_sense}
C {lab_pin.sym} 60 1000 0 0 {name=l127 lab=exc_sense_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 1000 0 0 {name=xer VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 140 980 0 0 {name=l128 lab=exc_dump_b}
C {lab_pin.sym} 140 1020 0 0 {name=l129 lab=mux_refr}
C {lab_pin.sym} 260 1000 0 0 {name=l130 lab=exc_refr_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 1000 0 0 {name=xd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 1000 0 0 {name=l137 lab=dis_n}
C {lab_pin.sym} 1040 1000 0 0 {name=l138 lab=dis}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 1000 0 0 {name=xbw VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 1000 0 0 {name=l139 lab=bw_n}
C {lab_pin.sym} 1240 1000 0 0 {name=l140 lab=bw_lo}
C {ipin.sym} -400 -360 0 0 {name=p640 lab=clk}
C {ipin.sym} -400 -320 0 0 {name=p680 lab=a_lp_n}
C {ipin.sym} -400 -280 0 0 {name=p720 lab=a_lz_n[4:0]}
C {ipin.sym} -400 -240 0 0 {name=p760 lab=a_ls_n[4:0]}
C {ipin.sym} -400 -200 0 0 {name=p800 lab=a_rz_n[4:0]}
C {ipin.sym} -400 -160 0 0 {name=p840 lab=a_rs_n[4:0]}
C {ipin.sym} -400 -120 0 0 {name=p880 lab=b_lp_n}
C {ipin.sym} -400 -80 0 0 {name=p920 lab=b_lz_n[4:0]}
C {ipin.sym} -400 -40 0 0 {name=p960 lab=b_ls_n[4:0]}
C {ipin.sym} -400 0 0 0 {name=p1000 lab=b_rz_n[4:0]}
C {ipin.sym} -400 40 0 0 {name=p1040 lab=b_rs_n[4:0]}
C {ipin.sym} -400 80 0 0 {name=p1080 lab=pga_rst_n}
C {ipin.sym} -400 120 0 0 {name=p1120 lab=int_rst_n}
C {ipin.sym} -400 160 0 0 {name=p1160 lab=strobe_n}
C {ipin.sym} -400 200 0 0 {name=p1200 lab=trim_n[5:0]}
C {ipin.sym} -400 240 0 0 {name=p1240 lab=half_n}
C {ipin.sym} -400 280 0 0 {name=p1280 lab=exc_on_n}
C {ipin.sym} -400 320 0 0 {name=p1320 lab=refsel_n}
C {ipin.sym} -400 360 0 0 {name=p1360 lab=dis_n}
C {ipin.sym} -400 400 0 0 {name=p1400 lab=bw_n}
C {opin.sym} -400 440 0 0 {name=p1440 lab=clk_ctrl}
C {opin.sym} -400 480 0 0 {name=p1480 lab=a_lp}
C {opin.sym} -400 520 0 0 {name=p1520 lab=a_lp_b}
C {opin.sym} -400 560 0 0 {name=p1560 lab=a_lz[4:0]}
C {opin.sym} -400 600 0 0 {name=p1600 lab=a_ls[4:0]}
C {opin.sym} -400 680 0 0 {name=p1680 lab=a_rz[4:0]}
C {opin.sym} -400 720 0 0 {name=p1720 lab=a_rs[4:0]}
C {opin.sym} -400 800 0 0 {name=p1800 lab=b_lp}
C {opin.sym} -400 840 0 0 {name=p1840 lab=b_lp_b}
C {opin.sym} -400 880 0 0 {name=p1880 lab=b_lz[4:0]}
C {opin.sym} -400 920 0 0 {name=p1920 lab=b_ls[4:0]}
C {opin.sym} -400 1000 0 0 {name=p2000 lab=b_rz[4:0]}
C {opin.sym} -400 1040 0 0 {name=p2040 lab=b_rs[4:0]}
C {opin.sym} -400 1120 0 0 {name=p2120 lab=pga_rst}
C {opin.sym} -400 1160 0 0 {name=p2160 lab=int_rst}
C {opin.sym} -400 1200 0 0 {name=p2200 lab=int_az}
C {opin.sym} -400 1240 0 0 {name=p2240 lab=int_o}
C {opin.sym} -400 1280 0 0 {name=p2280 lab=cmp_clk}
C {opin.sym} -400 1320 0 0 {name=p2320 lab=trim[5:0]}
C {opin.sym} -400 1360 0 0 {name=p2360 lab=trim_b[5:0]}
C {opin.sym} -400 1400 0 0 {name=p2400 lab=half}
C {opin.sym} -400 1440 0 0 {name=p2440 lab=half_b}
C {opin.sym} -400 1480 0 0 {name=p2480 lab=exc_sense_b}
C {opin.sym} -400 1520 0 0 {name=p2520 lab=exc_refr_b}
C {opin.sym} -400 1560 0 0 {name=p2560 lab=exc_dump_b}
C {opin.sym} -400 1600 0 0 {name=p2600 lab=mux_sense}
C {opin.sym} -400 1640 0 0 {name=p2640 lab=mux_refr}
C {opin.sym} -400 1680 0 0 {name=p2680 lab=dis}
C {opin.sym} -400 1720 0 0 {name=p2720 lab=bw_lo}
C {iopin.sym} -400 1760 0 0 {name=p2760 lab=vdd}
C {iopin.sym} -400 1800 0 0 {name=p2800 lab=vss}
