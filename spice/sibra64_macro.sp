* SIBRA-64 macro

.subckt sibra64_macro CLK RST_N CS WE A0 A1 A2 A3 A4 A5 A6 A7 A8 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD VRET VSS VSSA

* Supply of each part through its own 0 V source, so that a bench can take the power by part
* from the current of each: i(v.xdut.vbitline), for example
vcontrol VDD vdd_control 0
vtiming VDD vdd_timing 0
vrow VDD vdd_row 0
vbitline VDD vdd_bitline 0
vcolumn VDD vdd_column 0
varray VDD vdd_array 0

* controller as routed, kit standard cells with its clock tree
xctrl CLK RST_N CS WE A0 A1 A2 A3 A4 A5 A6 A7 A8 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP
+ AR3 AR4 AR5 AR6 AR7 AR8 EN COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 WEN ISO RET READY CLK_WL vdd_control VSS sibra64_ctrl

* Self-timed wordline enable. One stop latch ends WLEN and raises SAE in a read, and ends WLEN
* after a write-tracking delay in a write. WLEN reaches each local wordline through three
* gates (the word's AND, the local NAND2 and its driver), so the wordline falls close to SAE.
xwlen CLK_WL EN WEN ISO RREQ_N WLEN STOP PRE vdd_timing VSS sibra64_wlen
xsadly WLEN WEN ISO STOP RREQ_N SAE vdd_timing VSS sibra64_sadly

* precharge lines, one for each column select, held on for the columns that an access leaves
xpre0 PRE COL0 ISO PRE_N0 vdd_timing VSS sibra64_predrv
xpre1 PRE COL1 ISO PRE_N1 vdd_timing VSS sibra64_predrv
xpre2 PRE COL2 ISO PRE_N2 vdd_timing VSS sibra64_predrv
xpre3 PRE COL3 ISO PRE_N3 vdd_timing VSS sibra64_predrv
xpre4 PRE COL4 ISO PRE_N4 vdd_timing VSS sibra64_predrv
xpre5 PRE COL5 ISO PRE_N5 vdd_timing VSS sibra64_predrv
xpre6 PRE COL6 ISO PRE_N6 vdd_timing VSS sibra64_predrv
xpre7 PRE COL7 ISO PRE_N7 vdd_timing VSS sibra64_predrv

* row decoder and the local wordline of each word
xdec AR3 AR4 AR5 AR6 AR7 AR8
+ RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+ RS16 RS17 RS18 RS19 RS20 RS21 RS22 RS23 RS24 RS25 RS26 RS27 RS28 RS29 RS30 RS31
+ RS32 RS33 RS34 RS35 RS36 RS37 RS38 RS39 RS40 RS41 RS42 RS43 RS44 RS45 RS46 RS47
+ RS48 RS49 RS50 RS51 RS52 RS53 RS54 RS55 RS56 RS57 RS58 RS59 RS60 RS61 RS62 RS63
+ vdd_row VSS sibra64_rowdec
xwords
+ RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+ RS16 RS17 RS18 RS19 RS20 RS21 RS22 RS23 RS24 RS25 RS26 RS27 RS28 RS29 RS30 RS31
+ RS32 RS33 RS34 RS35 RS36 RS37 RS38 RS39 RS40 RS41 RS42 RS43 RS44 RS45 RS46 RS47
+ RS48 RS49 RS50 RS51 RS52 RS53 RS54 RS55 RS56 RS57 RS58 RS59 RS60 RS61 RS62 RS63
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31
+ WL32 WL33 WL34 WL35 WL36 WL37 WL38 WL39 WL40 WL41 WL42 WL43 WL44 WL45 WL46 WL47
+ WL48 WL49 WL50 WL51 WL52 WL53 WL54 WL55 WL56 WL57 WL58 WL59 WL60 WL61 WL62 WL63
+ WL64 WL65 WL66 WL67 WL68 WL69 WL70 WL71 WL72 WL73 WL74 WL75 WL76 WL77 WL78 WL79
+ WL80 WL81 WL82 WL83 WL84 WL85 WL86 WL87 WL88 WL89 WL90 WL91 WL92 WL93 WL94 WL95
+ WL96 WL97 WL98 WL99 WL100 WL101 WL102 WL103 WL104 WL105 WL106 WL107 WL108 WL109 WL110 WL111
+ WL112 WL113 WL114 WL115 WL116 WL117 WL118 WL119 WL120 WL121 WL122 WL123 WL124 WL125 WL126 WL127
+ WL128 WL129 WL130 WL131 WL132 WL133 WL134 WL135 WL136 WL137 WL138 WL139 WL140 WL141 WL142 WL143
+ WL144 WL145 WL146 WL147 WL148 WL149 WL150 WL151 WL152 WL153 WL154 WL155 WL156 WL157 WL158 WL159
+ WL160 WL161 WL162 WL163 WL164 WL165 WL166 WL167 WL168 WL169 WL170 WL171 WL172 WL173 WL174 WL175
+ WL176 WL177 WL178 WL179 WL180 WL181 WL182 WL183 WL184 WL185 WL186 WL187 WL188 WL189 WL190 WL191
+ WL192 WL193 WL194 WL195 WL196 WL197 WL198 WL199 WL200 WL201 WL202 WL203 WL204 WL205 WL206 WL207
+ WL208 WL209 WL210 WL211 WL212 WL213 WL214 WL215 WL216 WL217 WL218 WL219 WL220 WL221 WL222 WL223
+ WL224 WL225 WL226 WL227 WL228 WL229 WL230 WL231 WL232 WL233 WL234 WL235 WL236 WL237 WL238 WL239
+ WL240 WL241 WL242 WL243 WL244 WL245 WL246 WL247 WL248 WL249 WL250 WL251 WL252 WL253 WL254 WL255
+ WL256 WL257 WL258 WL259 WL260 WL261 WL262 WL263 WL264 WL265 WL266 WL267 WL268 WL269 WL270 WL271
+ WL272 WL273 WL274 WL275 WL276 WL277 WL278 WL279 WL280 WL281 WL282 WL283 WL284 WL285 WL286 WL287
+ WL288 WL289 WL290 WL291 WL292 WL293 WL294 WL295 WL296 WL297 WL298 WL299 WL300 WL301 WL302 WL303
+ WL304 WL305 WL306 WL307 WL308 WL309 WL310 WL311 WL312 WL313 WL314 WL315 WL316 WL317 WL318 WL319
+ WL320 WL321 WL322 WL323 WL324 WL325 WL326 WL327 WL328 WL329 WL330 WL331 WL332 WL333 WL334 WL335
+ WL336 WL337 WL338 WL339 WL340 WL341 WL342 WL343 WL344 WL345 WL346 WL347 WL348 WL349 WL350 WL351
+ WL352 WL353 WL354 WL355 WL356 WL357 WL358 WL359 WL360 WL361 WL362 WL363 WL364 WL365 WL366 WL367
+ WL368 WL369 WL370 WL371 WL372 WL373 WL374 WL375 WL376 WL377 WL378 WL379 WL380 WL381 WL382 WL383
+ WL384 WL385 WL386 WL387 WL388 WL389 WL390 WL391 WL392 WL393 WL394 WL395 WL396 WL397 WL398 WL399
+ WL400 WL401 WL402 WL403 WL404 WL405 WL406 WL407 WL408 WL409 WL410 WL411 WL412 WL413 WL414 WL415
+ WL416 WL417 WL418 WL419 WL420 WL421 WL422 WL423 WL424 WL425 WL426 WL427 WL428 WL429 WL430 WL431
+ WL432 WL433 WL434 WL435 WL436 WL437 WL438 WL439 WL440 WL441 WL442 WL443 WL444 WL445 WL446 WL447
+ WL448 WL449 WL450 WL451 WL452 WL453 WL454 WL455 WL456 WL457 WL458 WL459 WL460 WL461 WL462 WL463
+ WL464 WL465 WL466 WL467 WL468 WL469 WL470 WL471 WL472 WL473 WL474 WL475 WL476 WL477 WL478 WL479
+ WL480 WL481 WL482 WL483 WL484 WL485 WL486 WL487 WL488 WL489 WL490 WL491 WL492 WL493 WL494 WL495
+ WL496 WL497 WL498 WL499 WL500 WL501 WL502 WL503 WL504 WL505 WL506 WL507 WL508 WL509 WL510 WL511
+ vdd_row VSS sibra64_wordlines

* Array on its own rail and ground pin. The benches give this instance either the whole
* 64 x 64 array or the reduced one, under the same subcircuit name.
xarray
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BL16 BL17 BL18 BL19 BL20 BL21 BL22 BL23 BL24 BL25 BL26 BL27 BL28 BL29 BL30 BL31
+ BL32 BL33 BL34 BL35 BL36 BL37 BL38 BL39 BL40 BL41 BL42 BL43 BL44 BL45 BL46 BL47
+ BL48 BL49 BL50 BL51 BL52 BL53 BL54 BL55 BL56 BL57 BL58 BL59 BL60 BL61 BL62 BL63
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ BLB16 BLB17 BLB18 BLB19 BLB20 BLB21 BLB22 BLB23 BLB24 BLB25 BLB26 BLB27 BLB28 BLB29 BLB30 BLB31
+ BLB32 BLB33 BLB34 BLB35 BLB36 BLB37 BLB38 BLB39 BLB40 BLB41 BLB42 BLB43 BLB44 BLB45 BLB46 BLB47
+ BLB48 BLB49 BLB50 BLB51 BLB52 BLB53 BLB54 BLB55 BLB56 BLB57 BLB58 BLB59 BLB60 BLB61 BLB62 BLB63
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31
+ WL32 WL33 WL34 WL35 WL36 WL37 WL38 WL39 WL40 WL41 WL42 WL43 WL44 WL45 WL46 WL47
+ WL48 WL49 WL50 WL51 WL52 WL53 WL54 WL55 WL56 WL57 WL58 WL59 WL60 WL61 WL62 WL63
+ WL64 WL65 WL66 WL67 WL68 WL69 WL70 WL71 WL72 WL73 WL74 WL75 WL76 WL77 WL78 WL79
+ WL80 WL81 WL82 WL83 WL84 WL85 WL86 WL87 WL88 WL89 WL90 WL91 WL92 WL93 WL94 WL95
+ WL96 WL97 WL98 WL99 WL100 WL101 WL102 WL103 WL104 WL105 WL106 WL107 WL108 WL109 WL110 WL111
+ WL112 WL113 WL114 WL115 WL116 WL117 WL118 WL119 WL120 WL121 WL122 WL123 WL124 WL125 WL126 WL127
+ WL128 WL129 WL130 WL131 WL132 WL133 WL134 WL135 WL136 WL137 WL138 WL139 WL140 WL141 WL142 WL143
+ WL144 WL145 WL146 WL147 WL148 WL149 WL150 WL151 WL152 WL153 WL154 WL155 WL156 WL157 WL158 WL159
+ WL160 WL161 WL162 WL163 WL164 WL165 WL166 WL167 WL168 WL169 WL170 WL171 WL172 WL173 WL174 WL175
+ WL176 WL177 WL178 WL179 WL180 WL181 WL182 WL183 WL184 WL185 WL186 WL187 WL188 WL189 WL190 WL191
+ WL192 WL193 WL194 WL195 WL196 WL197 WL198 WL199 WL200 WL201 WL202 WL203 WL204 WL205 WL206 WL207
+ WL208 WL209 WL210 WL211 WL212 WL213 WL214 WL215 WL216 WL217 WL218 WL219 WL220 WL221 WL222 WL223
+ WL224 WL225 WL226 WL227 WL228 WL229 WL230 WL231 WL232 WL233 WL234 WL235 WL236 WL237 WL238 WL239
+ WL240 WL241 WL242 WL243 WL244 WL245 WL246 WL247 WL248 WL249 WL250 WL251 WL252 WL253 WL254 WL255
+ WL256 WL257 WL258 WL259 WL260 WL261 WL262 WL263 WL264 WL265 WL266 WL267 WL268 WL269 WL270 WL271
+ WL272 WL273 WL274 WL275 WL276 WL277 WL278 WL279 WL280 WL281 WL282 WL283 WL284 WL285 WL286 WL287
+ WL288 WL289 WL290 WL291 WL292 WL293 WL294 WL295 WL296 WL297 WL298 WL299 WL300 WL301 WL302 WL303
+ WL304 WL305 WL306 WL307 WL308 WL309 WL310 WL311 WL312 WL313 WL314 WL315 WL316 WL317 WL318 WL319
+ WL320 WL321 WL322 WL323 WL324 WL325 WL326 WL327 WL328 WL329 WL330 WL331 WL332 WL333 WL334 WL335
+ WL336 WL337 WL338 WL339 WL340 WL341 WL342 WL343 WL344 WL345 WL346 WL347 WL348 WL349 WL350 WL351
+ WL352 WL353 WL354 WL355 WL356 WL357 WL358 WL359 WL360 WL361 WL362 WL363 WL364 WL365 WL366 WL367
+ WL368 WL369 WL370 WL371 WL372 WL373 WL374 WL375 WL376 WL377 WL378 WL379 WL380 WL381 WL382 WL383
+ WL384 WL385 WL386 WL387 WL388 WL389 WL390 WL391 WL392 WL393 WL394 WL395 WL396 WL397 WL398 WL399
+ WL400 WL401 WL402 WL403 WL404 WL405 WL406 WL407 WL408 WL409 WL410 WL411 WL412 WL413 WL414 WL415
+ WL416 WL417 WL418 WL419 WL420 WL421 WL422 WL423 WL424 WL425 WL426 WL427 WL428 WL429 WL430 WL431
+ WL432 WL433 WL434 WL435 WL436 WL437 WL438 WL439 WL440 WL441 WL442 WL443 WL444 WL445 WL446 WL447
+ WL448 WL449 WL450 WL451 WL452 WL453 WL454 WL455 WL456 WL457 WL458 WL459 WL460 WL461 WL462 WL463
+ WL464 WL465 WL466 WL467 WL468 WL469 WL470 WL471 WL472 WL473 WL474 WL475 WL476 WL477 WL478 WL479
+ WL480 WL481 WL482 WL483 WL484 WL485 WL486 WL487 WL488 WL489 WL490 WL491 WL492 WL493 WL494 WL495
+ WL496 WL497 WL498 WL499 WL500 WL501 WL502 WL503 WL504 WL505 WL506 WL507 WL508 WL509 WL510 WL511
+ VDDA VSSA sibra64_array
xheader vdd_array VRET VDDA RET VSS sibra64_header

* bit slices, bit k on columns 8k to 8k + 7
xslice0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7
+ PRE_N0 PRE_N1 PRE_N2 PRE_N3 PRE_N4 PRE_N5 PRE_N6 PRE_N7 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ DW0 WEN WLEN SAE Q0 vdd_bitline vdd_column VSS sibra64_colio
xslice1 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PRE_N0 PRE_N1 PRE_N2 PRE_N3 PRE_N4 PRE_N5 PRE_N6 PRE_N7 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ DW1 WEN WLEN SAE Q1 vdd_bitline vdd_column VSS sibra64_colio
xslice2 BL16 BL17 BL18 BL19 BL20 BL21 BL22 BL23 BLB16 BLB17 BLB18 BLB19 BLB20 BLB21 BLB22 BLB23
+ PRE_N0 PRE_N1 PRE_N2 PRE_N3 PRE_N4 PRE_N5 PRE_N6 PRE_N7 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ DW2 WEN WLEN SAE Q2 vdd_bitline vdd_column VSS sibra64_colio
xslice3 BL24 BL25 BL26 BL27 BL28 BL29 BL30 BL31 BLB24 BLB25 BLB26 BLB27 BLB28 BLB29 BLB30 BLB31
+ PRE_N0 PRE_N1 PRE_N2 PRE_N3 PRE_N4 PRE_N5 PRE_N6 PRE_N7 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ DW3 WEN WLEN SAE Q3 vdd_bitline vdd_column VSS sibra64_colio
xslice4 BL32 BL33 BL34 BL35 BL36 BL37 BL38 BL39 BLB32 BLB33 BLB34 BLB35 BLB36 BLB37 BLB38 BLB39
+ PRE_N0 PRE_N1 PRE_N2 PRE_N3 PRE_N4 PRE_N5 PRE_N6 PRE_N7 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ DW4 WEN WLEN SAE Q4 vdd_bitline vdd_column VSS sibra64_colio
xslice5 BL40 BL41 BL42 BL43 BL44 BL45 BL46 BL47 BLB40 BLB41 BLB42 BLB43 BLB44 BLB45 BLB46 BLB47
+ PRE_N0 PRE_N1 PRE_N2 PRE_N3 PRE_N4 PRE_N5 PRE_N6 PRE_N7 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ DW5 WEN WLEN SAE Q5 vdd_bitline vdd_column VSS sibra64_colio
xslice6 BL48 BL49 BL50 BL51 BL52 BL53 BL54 BL55 BLB48 BLB49 BLB50 BLB51 BLB52 BLB53 BLB54 BLB55
+ PRE_N0 PRE_N1 PRE_N2 PRE_N3 PRE_N4 PRE_N5 PRE_N6 PRE_N7 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ DW6 WEN WLEN SAE Q6 vdd_bitline vdd_column VSS sibra64_colio
xslice7 BL56 BL57 BL58 BL59 BL60 BL61 BL62 BL63 BLB56 BLB57 BLB58 BLB59 BLB60 BLB61 BLB62 BLB63
+ PRE_N0 PRE_N1 PRE_N2 PRE_N3 PRE_N4 PRE_N5 PRE_N6 PRE_N7 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ DW7 WEN WLEN SAE Q7 vdd_bitline vdd_column VSS sibra64_colio

* Periphery lines that run across all 64 columns, 645 um at about 0.2 fF/um, and the
* precharge window that stays in the corner beside the decoder. The wordlines, bitlines and VDDA
* wiring come with the array, the predecode, CW and row select lines with the decoder.
cpre0 PRE_N0 VSS 130f
cpre1 PRE_N1 VSS 130f
cpre2 PRE_N2 VSS 130f
cpre3 PRE_N3 VSS 130f
cpre4 PRE_N4 VSS 130f
cpre5 PRE_N5 VSS 130f
cpre6 PRE_N6 VSS 130f
cpre7 PRE_N7 VSS 130f
cprew PRE VSS 20f
csae SAE VSS 130f
cwlen WLEN VSS 130f
cwen WEN VSS 130f
ccol0 COL0 VSS 130f
ccol1 COL1 VSS 130f
ccol2 COL2 VSS 130f
ccol3 COL3 VSS 130f
ccol4 COL4 VSS 130f
ccol5 COL5 VSS 130f
ccol6 COL6 VSS 130f
ccol7 COL7 VSS 130f
* n-well of the array on VDDA, which the extraction leaves out: 4,096 tiles of 25 um2 of
* well with their edges
cvdda VDDA VSS 24p
.ends sibra64_macro
