* SIBRA-64 local wordlines, typed out by scripts/type_rowdec64.py; edit that script, not this file

.subckt sibra64_wordlines RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+ RS16 RS17 RS18 RS19 RS20 RS21 RS22 RS23 RS24 RS25 RS26 RS27 RS28 RS29 RS30 RS31
+ RS32 RS33 RS34 RS35 RS36 RS37 RS38 RS39 RS40 RS41 RS42 RS43 RS44 RS45 RS46 RS47
+ RS48 RS49 RS50 RS51 RS52 RS53 RS54 RS55 RS56 RS57 RS58 RS59 RS60 RS61 RS62 RS63
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6
+ WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 WL17 WL18 WL19 WL20 WL21 WL22
+ WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31 WL32 WL33 WL34 WL35 WL36 WL37 WL38
+ WL39 WL40 WL41 WL42 WL43 WL44 WL45 WL46 WL47 WL48 WL49 WL50 WL51 WL52 WL53 WL54
+ WL55 WL56 WL57 WL58 WL59 WL60 WL61 WL62 WL63 WL64 WL65 WL66 WL67 WL68 WL69 WL70
+ WL71 WL72 WL73 WL74 WL75 WL76 WL77 WL78 WL79 WL80 WL81 WL82 WL83 WL84 WL85 WL86
+ WL87 WL88 WL89 WL90 WL91 WL92 WL93 WL94 WL95 WL96 WL97 WL98 WL99 WL100 WL101 WL102
+ WL103 WL104 WL105 WL106 WL107 WL108 WL109 WL110 WL111 WL112 WL113 WL114 WL115 WL116 WL117 WL118
+ WL119 WL120 WL121 WL122 WL123 WL124 WL125 WL126 WL127 WL128 WL129 WL130 WL131 WL132 WL133 WL134
+ WL135 WL136 WL137 WL138 WL139 WL140 WL141 WL142 WL143 WL144 WL145 WL146 WL147 WL148 WL149 WL150
+ WL151 WL152 WL153 WL154 WL155 WL156 WL157 WL158 WL159 WL160 WL161 WL162 WL163 WL164 WL165 WL166
+ WL167 WL168 WL169 WL170 WL171 WL172 WL173 WL174 WL175 WL176 WL177 WL178 WL179 WL180 WL181 WL182
+ WL183 WL184 WL185 WL186 WL187 WL188 WL189 WL190 WL191 WL192 WL193 WL194 WL195 WL196 WL197 WL198
+ WL199 WL200 WL201 WL202 WL203 WL204 WL205 WL206 WL207 WL208 WL209 WL210 WL211 WL212 WL213 WL214
+ WL215 WL216 WL217 WL218 WL219 WL220 WL221 WL222 WL223 WL224 WL225 WL226 WL227 WL228 WL229 WL230
+ WL231 WL232 WL233 WL234 WL235 WL236 WL237 WL238 WL239 WL240 WL241 WL242 WL243 WL244 WL245 WL246
+ WL247 WL248 WL249 WL250 WL251 WL252 WL253 WL254 WL255 WL256 WL257 WL258 WL259 WL260 WL261 WL262
+ WL263 WL264 WL265 WL266 WL267 WL268 WL269 WL270 WL271 WL272 WL273 WL274 WL275 WL276 WL277 WL278
+ WL279 WL280 WL281 WL282 WL283 WL284 WL285 WL286 WL287 WL288 WL289 WL290 WL291 WL292 WL293 WL294
+ WL295 WL296 WL297 WL298 WL299 WL300 WL301 WL302 WL303 WL304 WL305 WL306 WL307 WL308 WL309 WL310
+ WL311 WL312 WL313 WL314 WL315 WL316 WL317 WL318 WL319 WL320 WL321 WL322 WL323 WL324 WL325 WL326
+ WL327 WL328 WL329 WL330 WL331 WL332 WL333 WL334 WL335 WL336 WL337 WL338 WL339 WL340 WL341 WL342
+ WL343 WL344 WL345 WL346 WL347 WL348 WL349 WL350 WL351 WL352 WL353 WL354 WL355 WL356 WL357 WL358
+ WL359 WL360 WL361 WL362 WL363 WL364 WL365 WL366 WL367 WL368 WL369 WL370 WL371 WL372 WL373 WL374
+ WL375 WL376 WL377 WL378 WL379 WL380 WL381 WL382 WL383 WL384 WL385 WL386 WL387 WL388 WL389 WL390
+ WL391 WL392 WL393 WL394 WL395 WL396 WL397 WL398 WL399 WL400 WL401 WL402 WL403 WL404 WL405 WL406
+ WL407 WL408 WL409 WL410 WL411 WL412 WL413 WL414 WL415 WL416 WL417 WL418 WL419 WL420 WL421 WL422
+ WL423 WL424 WL425 WL426 WL427 WL428 WL429 WL430 WL431 WL432 WL433 WL434 WL435 WL436 WL437 WL438
+ WL439 WL440 WL441 WL442 WL443 WL444 WL445 WL446 WL447 WL448 WL449 WL450 WL451 WL452 WL453 WL454
+ WL455 WL456 WL457 WL458 WL459 WL460 WL461 WL462 WL463 WL464 WL465 WL466 WL467 WL468 WL469 WL470
+ WL471 WL472 WL473 WL474 WL475 WL476 WL477 WL478 WL479 WL480 WL481 WL482 WL483 WL484 WL485 WL486
+ WL487 WL488 WL489 WL490 WL491 WL492 WL493 WL494 WL495 WL496 WL497 WL498 WL499 WL500 WL501 WL502
+ WL503 WL504 WL505 WL506 WL507 WL508 WL509 WL510 WL511 VDD VSS

* word enables CW = COL and WLEN, one line along the 64 rows each
xcw0 COL0 WLEN CW0 VDD VSS sibra64_cwdrv
ccw0 CW0 VSS 70f
xcw1 COL1 WLEN CW1 VDD VSS sibra64_cwdrv
ccw1 CW1 VSS 70f
xcw2 COL2 WLEN CW2 VDD VSS sibra64_cwdrv
ccw2 CW2 VSS 70f
xcw3 COL3 WLEN CW3 VDD VSS sibra64_cwdrv
ccw3 CW3 VSS 70f
xcw4 COL4 WLEN CW4 VDD VSS sibra64_cwdrv
ccw4 CW4 VSS 70f
xcw5 COL5 WLEN CW5 VDD VSS sibra64_cwdrv
ccw5 CW5 VSS 70f
xcw6 COL6 WLEN CW6 VDD VSS sibra64_cwdrv
ccw6 CW6 VSS 70f
xcw7 COL7 WLEN CW7 VDD VSS sibra64_cwdrv
ccw7 CW7 VSS 70f

* local wordline gates and drivers
crs0 RS0 VSS 4f
xl0 RS0 CW0 WL0 VDD VSS sibra64_lwl
xl1 RS0 CW1 WL1 VDD VSS sibra64_lwl
xl2 RS0 CW2 WL2 VDD VSS sibra64_lwl
xl3 RS0 CW3 WL3 VDD VSS sibra64_lwl
xl4 RS0 CW4 WL4 VDD VSS sibra64_lwl
xl5 RS0 CW5 WL5 VDD VSS sibra64_lwl
xl6 RS0 CW6 WL6 VDD VSS sibra64_lwl
xl7 RS0 CW7 WL7 VDD VSS sibra64_lwl
crs1 RS1 VSS 4f
xl8 RS1 CW0 WL8 VDD VSS sibra64_lwl
xl9 RS1 CW1 WL9 VDD VSS sibra64_lwl
xl10 RS1 CW2 WL10 VDD VSS sibra64_lwl
xl11 RS1 CW3 WL11 VDD VSS sibra64_lwl
xl12 RS1 CW4 WL12 VDD VSS sibra64_lwl
xl13 RS1 CW5 WL13 VDD VSS sibra64_lwl
xl14 RS1 CW6 WL14 VDD VSS sibra64_lwl
xl15 RS1 CW7 WL15 VDD VSS sibra64_lwl
crs2 RS2 VSS 4f
xl16 RS2 CW0 WL16 VDD VSS sibra64_lwl
xl17 RS2 CW1 WL17 VDD VSS sibra64_lwl
xl18 RS2 CW2 WL18 VDD VSS sibra64_lwl
xl19 RS2 CW3 WL19 VDD VSS sibra64_lwl
xl20 RS2 CW4 WL20 VDD VSS sibra64_lwl
xl21 RS2 CW5 WL21 VDD VSS sibra64_lwl
xl22 RS2 CW6 WL22 VDD VSS sibra64_lwl
xl23 RS2 CW7 WL23 VDD VSS sibra64_lwl
crs3 RS3 VSS 4f
xl24 RS3 CW0 WL24 VDD VSS sibra64_lwl
xl25 RS3 CW1 WL25 VDD VSS sibra64_lwl
xl26 RS3 CW2 WL26 VDD VSS sibra64_lwl
xl27 RS3 CW3 WL27 VDD VSS sibra64_lwl
xl28 RS3 CW4 WL28 VDD VSS sibra64_lwl
xl29 RS3 CW5 WL29 VDD VSS sibra64_lwl
xl30 RS3 CW6 WL30 VDD VSS sibra64_lwl
xl31 RS3 CW7 WL31 VDD VSS sibra64_lwl
crs4 RS4 VSS 4f
xl32 RS4 CW0 WL32 VDD VSS sibra64_lwl
xl33 RS4 CW1 WL33 VDD VSS sibra64_lwl
xl34 RS4 CW2 WL34 VDD VSS sibra64_lwl
xl35 RS4 CW3 WL35 VDD VSS sibra64_lwl
xl36 RS4 CW4 WL36 VDD VSS sibra64_lwl
xl37 RS4 CW5 WL37 VDD VSS sibra64_lwl
xl38 RS4 CW6 WL38 VDD VSS sibra64_lwl
xl39 RS4 CW7 WL39 VDD VSS sibra64_lwl
crs5 RS5 VSS 4f
xl40 RS5 CW0 WL40 VDD VSS sibra64_lwl
xl41 RS5 CW1 WL41 VDD VSS sibra64_lwl
xl42 RS5 CW2 WL42 VDD VSS sibra64_lwl
xl43 RS5 CW3 WL43 VDD VSS sibra64_lwl
xl44 RS5 CW4 WL44 VDD VSS sibra64_lwl
xl45 RS5 CW5 WL45 VDD VSS sibra64_lwl
xl46 RS5 CW6 WL46 VDD VSS sibra64_lwl
xl47 RS5 CW7 WL47 VDD VSS sibra64_lwl
crs6 RS6 VSS 4f
xl48 RS6 CW0 WL48 VDD VSS sibra64_lwl
xl49 RS6 CW1 WL49 VDD VSS sibra64_lwl
xl50 RS6 CW2 WL50 VDD VSS sibra64_lwl
xl51 RS6 CW3 WL51 VDD VSS sibra64_lwl
xl52 RS6 CW4 WL52 VDD VSS sibra64_lwl
xl53 RS6 CW5 WL53 VDD VSS sibra64_lwl
xl54 RS6 CW6 WL54 VDD VSS sibra64_lwl
xl55 RS6 CW7 WL55 VDD VSS sibra64_lwl
crs7 RS7 VSS 4f
xl56 RS7 CW0 WL56 VDD VSS sibra64_lwl
xl57 RS7 CW1 WL57 VDD VSS sibra64_lwl
xl58 RS7 CW2 WL58 VDD VSS sibra64_lwl
xl59 RS7 CW3 WL59 VDD VSS sibra64_lwl
xl60 RS7 CW4 WL60 VDD VSS sibra64_lwl
xl61 RS7 CW5 WL61 VDD VSS sibra64_lwl
xl62 RS7 CW6 WL62 VDD VSS sibra64_lwl
xl63 RS7 CW7 WL63 VDD VSS sibra64_lwl
crs8 RS8 VSS 4f
xl64 RS8 CW0 WL64 VDD VSS sibra64_lwl
xl65 RS8 CW1 WL65 VDD VSS sibra64_lwl
xl66 RS8 CW2 WL66 VDD VSS sibra64_lwl
xl67 RS8 CW3 WL67 VDD VSS sibra64_lwl
xl68 RS8 CW4 WL68 VDD VSS sibra64_lwl
xl69 RS8 CW5 WL69 VDD VSS sibra64_lwl
xl70 RS8 CW6 WL70 VDD VSS sibra64_lwl
xl71 RS8 CW7 WL71 VDD VSS sibra64_lwl
crs9 RS9 VSS 4f
xl72 RS9 CW0 WL72 VDD VSS sibra64_lwl
xl73 RS9 CW1 WL73 VDD VSS sibra64_lwl
xl74 RS9 CW2 WL74 VDD VSS sibra64_lwl
xl75 RS9 CW3 WL75 VDD VSS sibra64_lwl
xl76 RS9 CW4 WL76 VDD VSS sibra64_lwl
xl77 RS9 CW5 WL77 VDD VSS sibra64_lwl
xl78 RS9 CW6 WL78 VDD VSS sibra64_lwl
xl79 RS9 CW7 WL79 VDD VSS sibra64_lwl
crs10 RS10 VSS 4f
xl80 RS10 CW0 WL80 VDD VSS sibra64_lwl
xl81 RS10 CW1 WL81 VDD VSS sibra64_lwl
xl82 RS10 CW2 WL82 VDD VSS sibra64_lwl
xl83 RS10 CW3 WL83 VDD VSS sibra64_lwl
xl84 RS10 CW4 WL84 VDD VSS sibra64_lwl
xl85 RS10 CW5 WL85 VDD VSS sibra64_lwl
xl86 RS10 CW6 WL86 VDD VSS sibra64_lwl
xl87 RS10 CW7 WL87 VDD VSS sibra64_lwl
crs11 RS11 VSS 4f
xl88 RS11 CW0 WL88 VDD VSS sibra64_lwl
xl89 RS11 CW1 WL89 VDD VSS sibra64_lwl
xl90 RS11 CW2 WL90 VDD VSS sibra64_lwl
xl91 RS11 CW3 WL91 VDD VSS sibra64_lwl
xl92 RS11 CW4 WL92 VDD VSS sibra64_lwl
xl93 RS11 CW5 WL93 VDD VSS sibra64_lwl
xl94 RS11 CW6 WL94 VDD VSS sibra64_lwl
xl95 RS11 CW7 WL95 VDD VSS sibra64_lwl
crs12 RS12 VSS 4f
xl96 RS12 CW0 WL96 VDD VSS sibra64_lwl
xl97 RS12 CW1 WL97 VDD VSS sibra64_lwl
xl98 RS12 CW2 WL98 VDD VSS sibra64_lwl
xl99 RS12 CW3 WL99 VDD VSS sibra64_lwl
xl100 RS12 CW4 WL100 VDD VSS sibra64_lwl
xl101 RS12 CW5 WL101 VDD VSS sibra64_lwl
xl102 RS12 CW6 WL102 VDD VSS sibra64_lwl
xl103 RS12 CW7 WL103 VDD VSS sibra64_lwl
crs13 RS13 VSS 4f
xl104 RS13 CW0 WL104 VDD VSS sibra64_lwl
xl105 RS13 CW1 WL105 VDD VSS sibra64_lwl
xl106 RS13 CW2 WL106 VDD VSS sibra64_lwl
xl107 RS13 CW3 WL107 VDD VSS sibra64_lwl
xl108 RS13 CW4 WL108 VDD VSS sibra64_lwl
xl109 RS13 CW5 WL109 VDD VSS sibra64_lwl
xl110 RS13 CW6 WL110 VDD VSS sibra64_lwl
xl111 RS13 CW7 WL111 VDD VSS sibra64_lwl
crs14 RS14 VSS 4f
xl112 RS14 CW0 WL112 VDD VSS sibra64_lwl
xl113 RS14 CW1 WL113 VDD VSS sibra64_lwl
xl114 RS14 CW2 WL114 VDD VSS sibra64_lwl
xl115 RS14 CW3 WL115 VDD VSS sibra64_lwl
xl116 RS14 CW4 WL116 VDD VSS sibra64_lwl
xl117 RS14 CW5 WL117 VDD VSS sibra64_lwl
xl118 RS14 CW6 WL118 VDD VSS sibra64_lwl
xl119 RS14 CW7 WL119 VDD VSS sibra64_lwl
crs15 RS15 VSS 4f
xl120 RS15 CW0 WL120 VDD VSS sibra64_lwl
xl121 RS15 CW1 WL121 VDD VSS sibra64_lwl
xl122 RS15 CW2 WL122 VDD VSS sibra64_lwl
xl123 RS15 CW3 WL123 VDD VSS sibra64_lwl
xl124 RS15 CW4 WL124 VDD VSS sibra64_lwl
xl125 RS15 CW5 WL125 VDD VSS sibra64_lwl
xl126 RS15 CW6 WL126 VDD VSS sibra64_lwl
xl127 RS15 CW7 WL127 VDD VSS sibra64_lwl
crs16 RS16 VSS 4f
xl128 RS16 CW0 WL128 VDD VSS sibra64_lwl
xl129 RS16 CW1 WL129 VDD VSS sibra64_lwl
xl130 RS16 CW2 WL130 VDD VSS sibra64_lwl
xl131 RS16 CW3 WL131 VDD VSS sibra64_lwl
xl132 RS16 CW4 WL132 VDD VSS sibra64_lwl
xl133 RS16 CW5 WL133 VDD VSS sibra64_lwl
xl134 RS16 CW6 WL134 VDD VSS sibra64_lwl
xl135 RS16 CW7 WL135 VDD VSS sibra64_lwl
crs17 RS17 VSS 4f
xl136 RS17 CW0 WL136 VDD VSS sibra64_lwl
xl137 RS17 CW1 WL137 VDD VSS sibra64_lwl
xl138 RS17 CW2 WL138 VDD VSS sibra64_lwl
xl139 RS17 CW3 WL139 VDD VSS sibra64_lwl
xl140 RS17 CW4 WL140 VDD VSS sibra64_lwl
xl141 RS17 CW5 WL141 VDD VSS sibra64_lwl
xl142 RS17 CW6 WL142 VDD VSS sibra64_lwl
xl143 RS17 CW7 WL143 VDD VSS sibra64_lwl
crs18 RS18 VSS 4f
xl144 RS18 CW0 WL144 VDD VSS sibra64_lwl
xl145 RS18 CW1 WL145 VDD VSS sibra64_lwl
xl146 RS18 CW2 WL146 VDD VSS sibra64_lwl
xl147 RS18 CW3 WL147 VDD VSS sibra64_lwl
xl148 RS18 CW4 WL148 VDD VSS sibra64_lwl
xl149 RS18 CW5 WL149 VDD VSS sibra64_lwl
xl150 RS18 CW6 WL150 VDD VSS sibra64_lwl
xl151 RS18 CW7 WL151 VDD VSS sibra64_lwl
crs19 RS19 VSS 4f
xl152 RS19 CW0 WL152 VDD VSS sibra64_lwl
xl153 RS19 CW1 WL153 VDD VSS sibra64_lwl
xl154 RS19 CW2 WL154 VDD VSS sibra64_lwl
xl155 RS19 CW3 WL155 VDD VSS sibra64_lwl
xl156 RS19 CW4 WL156 VDD VSS sibra64_lwl
xl157 RS19 CW5 WL157 VDD VSS sibra64_lwl
xl158 RS19 CW6 WL158 VDD VSS sibra64_lwl
xl159 RS19 CW7 WL159 VDD VSS sibra64_lwl
crs20 RS20 VSS 4f
xl160 RS20 CW0 WL160 VDD VSS sibra64_lwl
xl161 RS20 CW1 WL161 VDD VSS sibra64_lwl
xl162 RS20 CW2 WL162 VDD VSS sibra64_lwl
xl163 RS20 CW3 WL163 VDD VSS sibra64_lwl
xl164 RS20 CW4 WL164 VDD VSS sibra64_lwl
xl165 RS20 CW5 WL165 VDD VSS sibra64_lwl
xl166 RS20 CW6 WL166 VDD VSS sibra64_lwl
xl167 RS20 CW7 WL167 VDD VSS sibra64_lwl
crs21 RS21 VSS 4f
xl168 RS21 CW0 WL168 VDD VSS sibra64_lwl
xl169 RS21 CW1 WL169 VDD VSS sibra64_lwl
xl170 RS21 CW2 WL170 VDD VSS sibra64_lwl
xl171 RS21 CW3 WL171 VDD VSS sibra64_lwl
xl172 RS21 CW4 WL172 VDD VSS sibra64_lwl
xl173 RS21 CW5 WL173 VDD VSS sibra64_lwl
xl174 RS21 CW6 WL174 VDD VSS sibra64_lwl
xl175 RS21 CW7 WL175 VDD VSS sibra64_lwl
crs22 RS22 VSS 4f
xl176 RS22 CW0 WL176 VDD VSS sibra64_lwl
xl177 RS22 CW1 WL177 VDD VSS sibra64_lwl
xl178 RS22 CW2 WL178 VDD VSS sibra64_lwl
xl179 RS22 CW3 WL179 VDD VSS sibra64_lwl
xl180 RS22 CW4 WL180 VDD VSS sibra64_lwl
xl181 RS22 CW5 WL181 VDD VSS sibra64_lwl
xl182 RS22 CW6 WL182 VDD VSS sibra64_lwl
xl183 RS22 CW7 WL183 VDD VSS sibra64_lwl
crs23 RS23 VSS 4f
xl184 RS23 CW0 WL184 VDD VSS sibra64_lwl
xl185 RS23 CW1 WL185 VDD VSS sibra64_lwl
xl186 RS23 CW2 WL186 VDD VSS sibra64_lwl
xl187 RS23 CW3 WL187 VDD VSS sibra64_lwl
xl188 RS23 CW4 WL188 VDD VSS sibra64_lwl
xl189 RS23 CW5 WL189 VDD VSS sibra64_lwl
xl190 RS23 CW6 WL190 VDD VSS sibra64_lwl
xl191 RS23 CW7 WL191 VDD VSS sibra64_lwl
crs24 RS24 VSS 4f
xl192 RS24 CW0 WL192 VDD VSS sibra64_lwl
xl193 RS24 CW1 WL193 VDD VSS sibra64_lwl
xl194 RS24 CW2 WL194 VDD VSS sibra64_lwl
xl195 RS24 CW3 WL195 VDD VSS sibra64_lwl
xl196 RS24 CW4 WL196 VDD VSS sibra64_lwl
xl197 RS24 CW5 WL197 VDD VSS sibra64_lwl
xl198 RS24 CW6 WL198 VDD VSS sibra64_lwl
xl199 RS24 CW7 WL199 VDD VSS sibra64_lwl
crs25 RS25 VSS 4f
xl200 RS25 CW0 WL200 VDD VSS sibra64_lwl
xl201 RS25 CW1 WL201 VDD VSS sibra64_lwl
xl202 RS25 CW2 WL202 VDD VSS sibra64_lwl
xl203 RS25 CW3 WL203 VDD VSS sibra64_lwl
xl204 RS25 CW4 WL204 VDD VSS sibra64_lwl
xl205 RS25 CW5 WL205 VDD VSS sibra64_lwl
xl206 RS25 CW6 WL206 VDD VSS sibra64_lwl
xl207 RS25 CW7 WL207 VDD VSS sibra64_lwl
crs26 RS26 VSS 4f
xl208 RS26 CW0 WL208 VDD VSS sibra64_lwl
xl209 RS26 CW1 WL209 VDD VSS sibra64_lwl
xl210 RS26 CW2 WL210 VDD VSS sibra64_lwl
xl211 RS26 CW3 WL211 VDD VSS sibra64_lwl
xl212 RS26 CW4 WL212 VDD VSS sibra64_lwl
xl213 RS26 CW5 WL213 VDD VSS sibra64_lwl
xl214 RS26 CW6 WL214 VDD VSS sibra64_lwl
xl215 RS26 CW7 WL215 VDD VSS sibra64_lwl
crs27 RS27 VSS 4f
xl216 RS27 CW0 WL216 VDD VSS sibra64_lwl
xl217 RS27 CW1 WL217 VDD VSS sibra64_lwl
xl218 RS27 CW2 WL218 VDD VSS sibra64_lwl
xl219 RS27 CW3 WL219 VDD VSS sibra64_lwl
xl220 RS27 CW4 WL220 VDD VSS sibra64_lwl
xl221 RS27 CW5 WL221 VDD VSS sibra64_lwl
xl222 RS27 CW6 WL222 VDD VSS sibra64_lwl
xl223 RS27 CW7 WL223 VDD VSS sibra64_lwl
crs28 RS28 VSS 4f
xl224 RS28 CW0 WL224 VDD VSS sibra64_lwl
xl225 RS28 CW1 WL225 VDD VSS sibra64_lwl
xl226 RS28 CW2 WL226 VDD VSS sibra64_lwl
xl227 RS28 CW3 WL227 VDD VSS sibra64_lwl
xl228 RS28 CW4 WL228 VDD VSS sibra64_lwl
xl229 RS28 CW5 WL229 VDD VSS sibra64_lwl
xl230 RS28 CW6 WL230 VDD VSS sibra64_lwl
xl231 RS28 CW7 WL231 VDD VSS sibra64_lwl
crs29 RS29 VSS 4f
xl232 RS29 CW0 WL232 VDD VSS sibra64_lwl
xl233 RS29 CW1 WL233 VDD VSS sibra64_lwl
xl234 RS29 CW2 WL234 VDD VSS sibra64_lwl
xl235 RS29 CW3 WL235 VDD VSS sibra64_lwl
xl236 RS29 CW4 WL236 VDD VSS sibra64_lwl
xl237 RS29 CW5 WL237 VDD VSS sibra64_lwl
xl238 RS29 CW6 WL238 VDD VSS sibra64_lwl
xl239 RS29 CW7 WL239 VDD VSS sibra64_lwl
crs30 RS30 VSS 4f
xl240 RS30 CW0 WL240 VDD VSS sibra64_lwl
xl241 RS30 CW1 WL241 VDD VSS sibra64_lwl
xl242 RS30 CW2 WL242 VDD VSS sibra64_lwl
xl243 RS30 CW3 WL243 VDD VSS sibra64_lwl
xl244 RS30 CW4 WL244 VDD VSS sibra64_lwl
xl245 RS30 CW5 WL245 VDD VSS sibra64_lwl
xl246 RS30 CW6 WL246 VDD VSS sibra64_lwl
xl247 RS30 CW7 WL247 VDD VSS sibra64_lwl
crs31 RS31 VSS 4f
xl248 RS31 CW0 WL248 VDD VSS sibra64_lwl
xl249 RS31 CW1 WL249 VDD VSS sibra64_lwl
xl250 RS31 CW2 WL250 VDD VSS sibra64_lwl
xl251 RS31 CW3 WL251 VDD VSS sibra64_lwl
xl252 RS31 CW4 WL252 VDD VSS sibra64_lwl
xl253 RS31 CW5 WL253 VDD VSS sibra64_lwl
xl254 RS31 CW6 WL254 VDD VSS sibra64_lwl
xl255 RS31 CW7 WL255 VDD VSS sibra64_lwl
crs32 RS32 VSS 4f
xl256 RS32 CW0 WL256 VDD VSS sibra64_lwl
xl257 RS32 CW1 WL257 VDD VSS sibra64_lwl
xl258 RS32 CW2 WL258 VDD VSS sibra64_lwl
xl259 RS32 CW3 WL259 VDD VSS sibra64_lwl
xl260 RS32 CW4 WL260 VDD VSS sibra64_lwl
xl261 RS32 CW5 WL261 VDD VSS sibra64_lwl
xl262 RS32 CW6 WL262 VDD VSS sibra64_lwl
xl263 RS32 CW7 WL263 VDD VSS sibra64_lwl
crs33 RS33 VSS 4f
xl264 RS33 CW0 WL264 VDD VSS sibra64_lwl
xl265 RS33 CW1 WL265 VDD VSS sibra64_lwl
xl266 RS33 CW2 WL266 VDD VSS sibra64_lwl
xl267 RS33 CW3 WL267 VDD VSS sibra64_lwl
xl268 RS33 CW4 WL268 VDD VSS sibra64_lwl
xl269 RS33 CW5 WL269 VDD VSS sibra64_lwl
xl270 RS33 CW6 WL270 VDD VSS sibra64_lwl
xl271 RS33 CW7 WL271 VDD VSS sibra64_lwl
crs34 RS34 VSS 4f
xl272 RS34 CW0 WL272 VDD VSS sibra64_lwl
xl273 RS34 CW1 WL273 VDD VSS sibra64_lwl
xl274 RS34 CW2 WL274 VDD VSS sibra64_lwl
xl275 RS34 CW3 WL275 VDD VSS sibra64_lwl
xl276 RS34 CW4 WL276 VDD VSS sibra64_lwl
xl277 RS34 CW5 WL277 VDD VSS sibra64_lwl
xl278 RS34 CW6 WL278 VDD VSS sibra64_lwl
xl279 RS34 CW7 WL279 VDD VSS sibra64_lwl
crs35 RS35 VSS 4f
xl280 RS35 CW0 WL280 VDD VSS sibra64_lwl
xl281 RS35 CW1 WL281 VDD VSS sibra64_lwl
xl282 RS35 CW2 WL282 VDD VSS sibra64_lwl
xl283 RS35 CW3 WL283 VDD VSS sibra64_lwl
xl284 RS35 CW4 WL284 VDD VSS sibra64_lwl
xl285 RS35 CW5 WL285 VDD VSS sibra64_lwl
xl286 RS35 CW6 WL286 VDD VSS sibra64_lwl
xl287 RS35 CW7 WL287 VDD VSS sibra64_lwl
crs36 RS36 VSS 4f
xl288 RS36 CW0 WL288 VDD VSS sibra64_lwl
xl289 RS36 CW1 WL289 VDD VSS sibra64_lwl
xl290 RS36 CW2 WL290 VDD VSS sibra64_lwl
xl291 RS36 CW3 WL291 VDD VSS sibra64_lwl
xl292 RS36 CW4 WL292 VDD VSS sibra64_lwl
xl293 RS36 CW5 WL293 VDD VSS sibra64_lwl
xl294 RS36 CW6 WL294 VDD VSS sibra64_lwl
xl295 RS36 CW7 WL295 VDD VSS sibra64_lwl
crs37 RS37 VSS 4f
xl296 RS37 CW0 WL296 VDD VSS sibra64_lwl
xl297 RS37 CW1 WL297 VDD VSS sibra64_lwl
xl298 RS37 CW2 WL298 VDD VSS sibra64_lwl
xl299 RS37 CW3 WL299 VDD VSS sibra64_lwl
xl300 RS37 CW4 WL300 VDD VSS sibra64_lwl
xl301 RS37 CW5 WL301 VDD VSS sibra64_lwl
xl302 RS37 CW6 WL302 VDD VSS sibra64_lwl
xl303 RS37 CW7 WL303 VDD VSS sibra64_lwl
crs38 RS38 VSS 4f
xl304 RS38 CW0 WL304 VDD VSS sibra64_lwl
xl305 RS38 CW1 WL305 VDD VSS sibra64_lwl
xl306 RS38 CW2 WL306 VDD VSS sibra64_lwl
xl307 RS38 CW3 WL307 VDD VSS sibra64_lwl
xl308 RS38 CW4 WL308 VDD VSS sibra64_lwl
xl309 RS38 CW5 WL309 VDD VSS sibra64_lwl
xl310 RS38 CW6 WL310 VDD VSS sibra64_lwl
xl311 RS38 CW7 WL311 VDD VSS sibra64_lwl
crs39 RS39 VSS 4f
xl312 RS39 CW0 WL312 VDD VSS sibra64_lwl
xl313 RS39 CW1 WL313 VDD VSS sibra64_lwl
xl314 RS39 CW2 WL314 VDD VSS sibra64_lwl
xl315 RS39 CW3 WL315 VDD VSS sibra64_lwl
xl316 RS39 CW4 WL316 VDD VSS sibra64_lwl
xl317 RS39 CW5 WL317 VDD VSS sibra64_lwl
xl318 RS39 CW6 WL318 VDD VSS sibra64_lwl
xl319 RS39 CW7 WL319 VDD VSS sibra64_lwl
crs40 RS40 VSS 4f
xl320 RS40 CW0 WL320 VDD VSS sibra64_lwl
xl321 RS40 CW1 WL321 VDD VSS sibra64_lwl
xl322 RS40 CW2 WL322 VDD VSS sibra64_lwl
xl323 RS40 CW3 WL323 VDD VSS sibra64_lwl
xl324 RS40 CW4 WL324 VDD VSS sibra64_lwl
xl325 RS40 CW5 WL325 VDD VSS sibra64_lwl
xl326 RS40 CW6 WL326 VDD VSS sibra64_lwl
xl327 RS40 CW7 WL327 VDD VSS sibra64_lwl
crs41 RS41 VSS 4f
xl328 RS41 CW0 WL328 VDD VSS sibra64_lwl
xl329 RS41 CW1 WL329 VDD VSS sibra64_lwl
xl330 RS41 CW2 WL330 VDD VSS sibra64_lwl
xl331 RS41 CW3 WL331 VDD VSS sibra64_lwl
xl332 RS41 CW4 WL332 VDD VSS sibra64_lwl
xl333 RS41 CW5 WL333 VDD VSS sibra64_lwl
xl334 RS41 CW6 WL334 VDD VSS sibra64_lwl
xl335 RS41 CW7 WL335 VDD VSS sibra64_lwl
crs42 RS42 VSS 4f
xl336 RS42 CW0 WL336 VDD VSS sibra64_lwl
xl337 RS42 CW1 WL337 VDD VSS sibra64_lwl
xl338 RS42 CW2 WL338 VDD VSS sibra64_lwl
xl339 RS42 CW3 WL339 VDD VSS sibra64_lwl
xl340 RS42 CW4 WL340 VDD VSS sibra64_lwl
xl341 RS42 CW5 WL341 VDD VSS sibra64_lwl
xl342 RS42 CW6 WL342 VDD VSS sibra64_lwl
xl343 RS42 CW7 WL343 VDD VSS sibra64_lwl
crs43 RS43 VSS 4f
xl344 RS43 CW0 WL344 VDD VSS sibra64_lwl
xl345 RS43 CW1 WL345 VDD VSS sibra64_lwl
xl346 RS43 CW2 WL346 VDD VSS sibra64_lwl
xl347 RS43 CW3 WL347 VDD VSS sibra64_lwl
xl348 RS43 CW4 WL348 VDD VSS sibra64_lwl
xl349 RS43 CW5 WL349 VDD VSS sibra64_lwl
xl350 RS43 CW6 WL350 VDD VSS sibra64_lwl
xl351 RS43 CW7 WL351 VDD VSS sibra64_lwl
crs44 RS44 VSS 4f
xl352 RS44 CW0 WL352 VDD VSS sibra64_lwl
xl353 RS44 CW1 WL353 VDD VSS sibra64_lwl
xl354 RS44 CW2 WL354 VDD VSS sibra64_lwl
xl355 RS44 CW3 WL355 VDD VSS sibra64_lwl
xl356 RS44 CW4 WL356 VDD VSS sibra64_lwl
xl357 RS44 CW5 WL357 VDD VSS sibra64_lwl
xl358 RS44 CW6 WL358 VDD VSS sibra64_lwl
xl359 RS44 CW7 WL359 VDD VSS sibra64_lwl
crs45 RS45 VSS 4f
xl360 RS45 CW0 WL360 VDD VSS sibra64_lwl
xl361 RS45 CW1 WL361 VDD VSS sibra64_lwl
xl362 RS45 CW2 WL362 VDD VSS sibra64_lwl
xl363 RS45 CW3 WL363 VDD VSS sibra64_lwl
xl364 RS45 CW4 WL364 VDD VSS sibra64_lwl
xl365 RS45 CW5 WL365 VDD VSS sibra64_lwl
xl366 RS45 CW6 WL366 VDD VSS sibra64_lwl
xl367 RS45 CW7 WL367 VDD VSS sibra64_lwl
crs46 RS46 VSS 4f
xl368 RS46 CW0 WL368 VDD VSS sibra64_lwl
xl369 RS46 CW1 WL369 VDD VSS sibra64_lwl
xl370 RS46 CW2 WL370 VDD VSS sibra64_lwl
xl371 RS46 CW3 WL371 VDD VSS sibra64_lwl
xl372 RS46 CW4 WL372 VDD VSS sibra64_lwl
xl373 RS46 CW5 WL373 VDD VSS sibra64_lwl
xl374 RS46 CW6 WL374 VDD VSS sibra64_lwl
xl375 RS46 CW7 WL375 VDD VSS sibra64_lwl
crs47 RS47 VSS 4f
xl376 RS47 CW0 WL376 VDD VSS sibra64_lwl
xl377 RS47 CW1 WL377 VDD VSS sibra64_lwl
xl378 RS47 CW2 WL378 VDD VSS sibra64_lwl
xl379 RS47 CW3 WL379 VDD VSS sibra64_lwl
xl380 RS47 CW4 WL380 VDD VSS sibra64_lwl
xl381 RS47 CW5 WL381 VDD VSS sibra64_lwl
xl382 RS47 CW6 WL382 VDD VSS sibra64_lwl
xl383 RS47 CW7 WL383 VDD VSS sibra64_lwl
crs48 RS48 VSS 4f
xl384 RS48 CW0 WL384 VDD VSS sibra64_lwl
xl385 RS48 CW1 WL385 VDD VSS sibra64_lwl
xl386 RS48 CW2 WL386 VDD VSS sibra64_lwl
xl387 RS48 CW3 WL387 VDD VSS sibra64_lwl
xl388 RS48 CW4 WL388 VDD VSS sibra64_lwl
xl389 RS48 CW5 WL389 VDD VSS sibra64_lwl
xl390 RS48 CW6 WL390 VDD VSS sibra64_lwl
xl391 RS48 CW7 WL391 VDD VSS sibra64_lwl
crs49 RS49 VSS 4f
xl392 RS49 CW0 WL392 VDD VSS sibra64_lwl
xl393 RS49 CW1 WL393 VDD VSS sibra64_lwl
xl394 RS49 CW2 WL394 VDD VSS sibra64_lwl
xl395 RS49 CW3 WL395 VDD VSS sibra64_lwl
xl396 RS49 CW4 WL396 VDD VSS sibra64_lwl
xl397 RS49 CW5 WL397 VDD VSS sibra64_lwl
xl398 RS49 CW6 WL398 VDD VSS sibra64_lwl
xl399 RS49 CW7 WL399 VDD VSS sibra64_lwl
crs50 RS50 VSS 4f
xl400 RS50 CW0 WL400 VDD VSS sibra64_lwl
xl401 RS50 CW1 WL401 VDD VSS sibra64_lwl
xl402 RS50 CW2 WL402 VDD VSS sibra64_lwl
xl403 RS50 CW3 WL403 VDD VSS sibra64_lwl
xl404 RS50 CW4 WL404 VDD VSS sibra64_lwl
xl405 RS50 CW5 WL405 VDD VSS sibra64_lwl
xl406 RS50 CW6 WL406 VDD VSS sibra64_lwl
xl407 RS50 CW7 WL407 VDD VSS sibra64_lwl
crs51 RS51 VSS 4f
xl408 RS51 CW0 WL408 VDD VSS sibra64_lwl
xl409 RS51 CW1 WL409 VDD VSS sibra64_lwl
xl410 RS51 CW2 WL410 VDD VSS sibra64_lwl
xl411 RS51 CW3 WL411 VDD VSS sibra64_lwl
xl412 RS51 CW4 WL412 VDD VSS sibra64_lwl
xl413 RS51 CW5 WL413 VDD VSS sibra64_lwl
xl414 RS51 CW6 WL414 VDD VSS sibra64_lwl
xl415 RS51 CW7 WL415 VDD VSS sibra64_lwl
crs52 RS52 VSS 4f
xl416 RS52 CW0 WL416 VDD VSS sibra64_lwl
xl417 RS52 CW1 WL417 VDD VSS sibra64_lwl
xl418 RS52 CW2 WL418 VDD VSS sibra64_lwl
xl419 RS52 CW3 WL419 VDD VSS sibra64_lwl
xl420 RS52 CW4 WL420 VDD VSS sibra64_lwl
xl421 RS52 CW5 WL421 VDD VSS sibra64_lwl
xl422 RS52 CW6 WL422 VDD VSS sibra64_lwl
xl423 RS52 CW7 WL423 VDD VSS sibra64_lwl
crs53 RS53 VSS 4f
xl424 RS53 CW0 WL424 VDD VSS sibra64_lwl
xl425 RS53 CW1 WL425 VDD VSS sibra64_lwl
xl426 RS53 CW2 WL426 VDD VSS sibra64_lwl
xl427 RS53 CW3 WL427 VDD VSS sibra64_lwl
xl428 RS53 CW4 WL428 VDD VSS sibra64_lwl
xl429 RS53 CW5 WL429 VDD VSS sibra64_lwl
xl430 RS53 CW6 WL430 VDD VSS sibra64_lwl
xl431 RS53 CW7 WL431 VDD VSS sibra64_lwl
crs54 RS54 VSS 4f
xl432 RS54 CW0 WL432 VDD VSS sibra64_lwl
xl433 RS54 CW1 WL433 VDD VSS sibra64_lwl
xl434 RS54 CW2 WL434 VDD VSS sibra64_lwl
xl435 RS54 CW3 WL435 VDD VSS sibra64_lwl
xl436 RS54 CW4 WL436 VDD VSS sibra64_lwl
xl437 RS54 CW5 WL437 VDD VSS sibra64_lwl
xl438 RS54 CW6 WL438 VDD VSS sibra64_lwl
xl439 RS54 CW7 WL439 VDD VSS sibra64_lwl
crs55 RS55 VSS 4f
xl440 RS55 CW0 WL440 VDD VSS sibra64_lwl
xl441 RS55 CW1 WL441 VDD VSS sibra64_lwl
xl442 RS55 CW2 WL442 VDD VSS sibra64_lwl
xl443 RS55 CW3 WL443 VDD VSS sibra64_lwl
xl444 RS55 CW4 WL444 VDD VSS sibra64_lwl
xl445 RS55 CW5 WL445 VDD VSS sibra64_lwl
xl446 RS55 CW6 WL446 VDD VSS sibra64_lwl
xl447 RS55 CW7 WL447 VDD VSS sibra64_lwl
crs56 RS56 VSS 4f
xl448 RS56 CW0 WL448 VDD VSS sibra64_lwl
xl449 RS56 CW1 WL449 VDD VSS sibra64_lwl
xl450 RS56 CW2 WL450 VDD VSS sibra64_lwl
xl451 RS56 CW3 WL451 VDD VSS sibra64_lwl
xl452 RS56 CW4 WL452 VDD VSS sibra64_lwl
xl453 RS56 CW5 WL453 VDD VSS sibra64_lwl
xl454 RS56 CW6 WL454 VDD VSS sibra64_lwl
xl455 RS56 CW7 WL455 VDD VSS sibra64_lwl
crs57 RS57 VSS 4f
xl456 RS57 CW0 WL456 VDD VSS sibra64_lwl
xl457 RS57 CW1 WL457 VDD VSS sibra64_lwl
xl458 RS57 CW2 WL458 VDD VSS sibra64_lwl
xl459 RS57 CW3 WL459 VDD VSS sibra64_lwl
xl460 RS57 CW4 WL460 VDD VSS sibra64_lwl
xl461 RS57 CW5 WL461 VDD VSS sibra64_lwl
xl462 RS57 CW6 WL462 VDD VSS sibra64_lwl
xl463 RS57 CW7 WL463 VDD VSS sibra64_lwl
crs58 RS58 VSS 4f
xl464 RS58 CW0 WL464 VDD VSS sibra64_lwl
xl465 RS58 CW1 WL465 VDD VSS sibra64_lwl
xl466 RS58 CW2 WL466 VDD VSS sibra64_lwl
xl467 RS58 CW3 WL467 VDD VSS sibra64_lwl
xl468 RS58 CW4 WL468 VDD VSS sibra64_lwl
xl469 RS58 CW5 WL469 VDD VSS sibra64_lwl
xl470 RS58 CW6 WL470 VDD VSS sibra64_lwl
xl471 RS58 CW7 WL471 VDD VSS sibra64_lwl
crs59 RS59 VSS 4f
xl472 RS59 CW0 WL472 VDD VSS sibra64_lwl
xl473 RS59 CW1 WL473 VDD VSS sibra64_lwl
xl474 RS59 CW2 WL474 VDD VSS sibra64_lwl
xl475 RS59 CW3 WL475 VDD VSS sibra64_lwl
xl476 RS59 CW4 WL476 VDD VSS sibra64_lwl
xl477 RS59 CW5 WL477 VDD VSS sibra64_lwl
xl478 RS59 CW6 WL478 VDD VSS sibra64_lwl
xl479 RS59 CW7 WL479 VDD VSS sibra64_lwl
crs60 RS60 VSS 4f
xl480 RS60 CW0 WL480 VDD VSS sibra64_lwl
xl481 RS60 CW1 WL481 VDD VSS sibra64_lwl
xl482 RS60 CW2 WL482 VDD VSS sibra64_lwl
xl483 RS60 CW3 WL483 VDD VSS sibra64_lwl
xl484 RS60 CW4 WL484 VDD VSS sibra64_lwl
xl485 RS60 CW5 WL485 VDD VSS sibra64_lwl
xl486 RS60 CW6 WL486 VDD VSS sibra64_lwl
xl487 RS60 CW7 WL487 VDD VSS sibra64_lwl
crs61 RS61 VSS 4f
xl488 RS61 CW0 WL488 VDD VSS sibra64_lwl
xl489 RS61 CW1 WL489 VDD VSS sibra64_lwl
xl490 RS61 CW2 WL490 VDD VSS sibra64_lwl
xl491 RS61 CW3 WL491 VDD VSS sibra64_lwl
xl492 RS61 CW4 WL492 VDD VSS sibra64_lwl
xl493 RS61 CW5 WL493 VDD VSS sibra64_lwl
xl494 RS61 CW6 WL494 VDD VSS sibra64_lwl
xl495 RS61 CW7 WL495 VDD VSS sibra64_lwl
crs62 RS62 VSS 4f
xl496 RS62 CW0 WL496 VDD VSS sibra64_lwl
xl497 RS62 CW1 WL497 VDD VSS sibra64_lwl
xl498 RS62 CW2 WL498 VDD VSS sibra64_lwl
xl499 RS62 CW3 WL499 VDD VSS sibra64_lwl
xl500 RS62 CW4 WL500 VDD VSS sibra64_lwl
xl501 RS62 CW5 WL501 VDD VSS sibra64_lwl
xl502 RS62 CW6 WL502 VDD VSS sibra64_lwl
xl503 RS62 CW7 WL503 VDD VSS sibra64_lwl
crs63 RS63 VSS 4f
xl504 RS63 CW0 WL504 VDD VSS sibra64_lwl
xl505 RS63 CW1 WL505 VDD VSS sibra64_lwl
xl506 RS63 CW2 WL506 VDD VSS sibra64_lwl
xl507 RS63 CW3 WL507 VDD VSS sibra64_lwl
xl508 RS63 CW4 WL508 VDD VSS sibra64_lwl
xl509 RS63 CW5 WL509 VDD VSS sibra64_lwl
xl510 RS63 CW6 WL510 VDD VSS sibra64_lwl
xl511 RS63 CW7 WL511 VDD VSS sibra64_lwl
.ends sibra64_wordlines
