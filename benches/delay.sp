dqs_delay_line delay against code

* The supply net is not called vdd. Past the hundredth token of an instance line ngspice puts
* braces around any token that names a parameter, so a net called vdd would become {vdd}.
vsupply supply 0 {vdd}
vground vss 0 0
.csparam vdd_level={vdd}

* STROBE FROM THE RECEIVER
vstrobe source vss pulse(0 {vdd} 400p 60p 60p 565p 1250p)
rsource source strobe 50
xrx1n strobe_bar strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ receiver output stage
xrx1p strobe_bar strobe supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ receiver output stage
xrx2n in strobe_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ receiver output stage
xrx2p in strobe_bar supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ receiver output stage
cw_in in vss 15f $ ~100 um

* DELAY LINE
xline in
+ sel255 sel254 sel253 sel252 sel251 sel250 sel249 sel248 sel247 sel246 sel245 sel244 sel243 sel242 sel241 sel240
+ sel239 sel238 sel237 sel236 sel235 sel234 sel233 sel232 sel231 sel230 sel229 sel228 sel227 sel226 sel225 sel224
+ sel223 sel222 sel221 sel220 sel219 sel218 sel217 sel216 sel215 sel214 sel213 sel212 sel211 sel210 sel209 sel208
+ sel207 sel206 sel205 sel204 sel203 sel202 sel201 sel200 sel199 sel198 sel197 sel196 sel195 sel194 sel193 sel192
+ sel191 sel190 sel189 sel188 sel187 sel186 sel185 sel184 sel183 sel182 sel181 sel180 sel179 sel178 sel177 sel176
+ sel175 sel174 sel173 sel172 sel171 sel170 sel169 sel168 sel167 sel166 sel165 sel164 sel163 sel162 sel161 sel160
+ sel159 sel158 sel157 sel156 sel155 sel154 sel153 sel152 sel151 sel150 sel149 sel148 sel147 sel146 sel145 sel144
+ sel143 sel142 sel141 sel140 sel139 sel138 sel137 sel136 sel135 sel134 sel133 sel132 sel131 sel130 sel129 sel128
+ sel127 sel126 sel125 sel124 sel123 sel122 sel121 sel120 sel119 sel118 sel117 sel116 sel115 sel114 sel113 sel112
+ sel111 sel110 sel109 sel108 sel107 sel106 sel105 sel104 sel103 sel102 sel101 sel100 sel99 sel98 sel97 sel96
+ sel95 sel94 sel93 sel92 sel91 sel90 sel89 sel88 sel87 sel86 sel85 sel84 sel83 sel82 sel81 sel80
+ sel79 sel78 sel77 sel76 sel75 sel74 sel73 sel72 sel71 sel70 sel69 sel68 sel67 sel66 sel65 sel64
+ sel63 sel62 sel61 sel60 sel59 sel58 sel57 sel56 sel55 sel54 sel53 sel52 sel51 sel50 sel49 sel48
+ sel47 sel46 sel45 sel44 sel43 sel42 sel41 sel40 sel39 sel38 sel37 sel36 sel35 sel34 sel33 sel32
+ sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ out outb supply vss dqs_delay_line

* DIVIDER AND SLICER CLOCK LOADS
cw_out out vss 22.5f $ ~150 um
xdivider_outn divider_out out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider clock input
xdivider_outp divider_out out supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider clock input
xtail_out tail_out out vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ slicer tail gate
xreset_out supply out supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ slicer precharge gates
cw_outb outb vss 22.5f $ ~150 um
xdivider_outbn divider_outb outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider clock input
xdivider_outbp divider_outb outb supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider clock input
xtail_outb tail_outb outb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ slicer tail gate
xreset_outb supply outb supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ slicer precharge gates

* CODE
vsel0 sel0 vss pwl(0 {vdd} 1 {vdd})
vsel1 sel1 vss pwl(0 {vdd} 1 {vdd})
vsel2 sel2 vss pwl(0 {vdd} 1 {vdd})
vsel3 sel3 vss pwl(0 {vdd} 1 {vdd})
vsel4 sel4 vss pwl(0 {vdd} 1 {vdd})
vsel5 sel5 vss pwl(0 {vdd} 1 {vdd})
vsel6 sel6 vss pwl(0 {vdd} 1 {vdd})
vsel7 sel7 vss pwl(0 {vdd} 1 {vdd})
vsel8 sel8 vss pwl(0 {vdd} 1 {vdd})
vsel9 sel9 vss pwl(0 {vdd} 1 {vdd})
vsel10 sel10 vss pwl(0 {vdd} 1 {vdd})
vsel11 sel11 vss pwl(0 {vdd} 1 {vdd})
vsel12 sel12 vss pwl(0 {vdd} 1 {vdd})
vsel13 sel13 vss pwl(0 {vdd} 1 {vdd})
vsel14 sel14 vss pwl(0 {vdd} 1 {vdd})
vsel15 sel15 vss pwl(0 {vdd} 1 {vdd})
vsel16 sel16 vss pwl(0 {vdd} 1 {vdd})
vsel17 sel17 vss pwl(0 {vdd} 1 {vdd})
vsel18 sel18 vss pwl(0 {vdd} 1 {vdd})
vsel19 sel19 vss pwl(0 {vdd} 1 {vdd})
vsel20 sel20 vss pwl(0 {vdd} 1 {vdd})
vsel21 sel21 vss pwl(0 {vdd} 1 {vdd})
vsel22 sel22 vss pwl(0 {vdd} 1 {vdd})
vsel23 sel23 vss pwl(0 {vdd} 1 {vdd})
vsel24 sel24 vss pwl(0 {vdd} 1 {vdd})
vsel25 sel25 vss pwl(0 {vdd} 1 {vdd})
vsel26 sel26 vss pwl(0 {vdd} 1 {vdd})
vsel27 sel27 vss pwl(0 {vdd} 1 {vdd})
vsel28 sel28 vss pwl(0 {vdd} 1 {vdd})
vsel29 sel29 vss pwl(0 {vdd} 1 {vdd})
vsel30 sel30 vss pwl(0 {vdd} 1 {vdd})
vsel31 sel31 vss pwl(0 {vdd} 1 {vdd})
vsel32 sel32 vss pwl(0 {vdd} 1 {vdd})
vsel33 sel33 vss pwl(0 {vdd} 1 {vdd})
vsel34 sel34 vss pwl(0 {vdd} 1 {vdd})
vsel35 sel35 vss pwl(0 {vdd} 1 {vdd})
vsel36 sel36 vss pwl(0 {vdd} 1 {vdd})
vsel37 sel37 vss pwl(0 {vdd} 1 {vdd})
vsel38 sel38 vss pwl(0 {vdd} 1 {vdd})
vsel39 sel39 vss pwl(0 {vdd} 1 {vdd})
vsel40 sel40 vss pwl(0 {vdd} 1 {vdd})
vsel41 sel41 vss pwl(0 {vdd} 1 {vdd})
vsel42 sel42 vss pwl(0 {vdd} 1 {vdd})
vsel43 sel43 vss pwl(0 {vdd} 1 {vdd})
vsel44 sel44 vss pwl(0 {vdd} 1 {vdd})
vsel45 sel45 vss pwl(0 {vdd} 1 {vdd})
vsel46 sel46 vss pwl(0 {vdd} 1 {vdd})
vsel47 sel47 vss pwl(0 {vdd} 1 {vdd})
vsel48 sel48 vss pwl(0 {vdd} 1 {vdd})
vsel49 sel49 vss pwl(0 {vdd} 1 {vdd})
vsel50 sel50 vss pwl(0 {vdd} 1 {vdd})
vsel51 sel51 vss pwl(0 {vdd} 1 {vdd})
vsel52 sel52 vss pwl(0 {vdd} 1 {vdd})
vsel53 sel53 vss pwl(0 {vdd} 1 {vdd})
vsel54 sel54 vss pwl(0 {vdd} 1 {vdd})
vsel55 sel55 vss pwl(0 {vdd} 1 {vdd})
vsel56 sel56 vss pwl(0 {vdd} 1 {vdd})
vsel57 sel57 vss pwl(0 {vdd} 1 {vdd})
vsel58 sel58 vss pwl(0 {vdd} 1 {vdd})
vsel59 sel59 vss pwl(0 {vdd} 1 {vdd})
vsel60 sel60 vss pwl(0 {vdd} 1 {vdd})
vsel61 sel61 vss pwl(0 {vdd} 1 {vdd})
vsel62 sel62 vss pwl(0 {vdd} 1 {vdd})
vsel63 sel63 vss pwl(0 {vdd} 1 {vdd})
vsel64 sel64 vss pwl(0 {vdd} 1 {vdd})
vsel65 sel65 vss pwl(0 {vdd} 1 {vdd})
vsel66 sel66 vss pwl(0 {vdd} 1 {vdd})
vsel67 sel67 vss pwl(0 {vdd} 1 {vdd})
vsel68 sel68 vss pwl(0 {vdd} 1 {vdd})
vsel69 sel69 vss pwl(0 {vdd} 1 {vdd})
vsel70 sel70 vss pwl(0 {vdd} 1 {vdd})
vsel71 sel71 vss pwl(0 {vdd} 1 {vdd})
vsel72 sel72 vss pwl(0 {vdd} 1 {vdd})
vsel73 sel73 vss pwl(0 {vdd} 1 {vdd})
vsel74 sel74 vss pwl(0 {vdd} 1 {vdd})
vsel75 sel75 vss pwl(0 {vdd} 1 {vdd})
vsel76 sel76 vss pwl(0 {vdd} 1 {vdd})
vsel77 sel77 vss pwl(0 {vdd} 1 {vdd})
vsel78 sel78 vss pwl(0 {vdd} 1 {vdd})
vsel79 sel79 vss pwl(0 {vdd} 1 {vdd})
vsel80 sel80 vss pwl(0 {vdd} 1 {vdd})
vsel81 sel81 vss pwl(0 {vdd} 1 {vdd})
vsel82 sel82 vss pwl(0 {vdd} 1 {vdd})
vsel83 sel83 vss pwl(0 {vdd} 1 {vdd})
vsel84 sel84 vss pwl(0 {vdd} 1 {vdd})
vsel85 sel85 vss pwl(0 {vdd} 1 {vdd})
vsel86 sel86 vss pwl(0 {vdd} 1 {vdd})
vsel87 sel87 vss pwl(0 {vdd} 1 {vdd})
vsel88 sel88 vss pwl(0 {vdd} 1 {vdd})
vsel89 sel89 vss pwl(0 {vdd} 1 {vdd})
vsel90 sel90 vss pwl(0 {vdd} 1 {vdd})
vsel91 sel91 vss pwl(0 {vdd} 1 {vdd})
vsel92 sel92 vss pwl(0 {vdd} 1 {vdd})
vsel93 sel93 vss pwl(0 {vdd} 1 {vdd})
vsel94 sel94 vss pwl(0 {vdd} 1 {vdd})
vsel95 sel95 vss pwl(0 {vdd} 1 {vdd})
vsel96 sel96 vss pwl(0 {vdd} 1 {vdd})
vsel97 sel97 vss pwl(0 {vdd} 1 {vdd})
vsel98 sel98 vss pwl(0 {vdd} 1 {vdd})
vsel99 sel99 vss pwl(0 {vdd} 1 {vdd})
vsel100 sel100 vss pwl(0 {vdd} 1 {vdd})
vsel101 sel101 vss pwl(0 {vdd} 1 {vdd})
vsel102 sel102 vss pwl(0 {vdd} 1 {vdd})
vsel103 sel103 vss pwl(0 {vdd} 1 {vdd})
vsel104 sel104 vss pwl(0 {vdd} 1 {vdd})
vsel105 sel105 vss pwl(0 {vdd} 1 {vdd})
vsel106 sel106 vss pwl(0 {vdd} 1 {vdd})
vsel107 sel107 vss pwl(0 {vdd} 1 {vdd})
vsel108 sel108 vss pwl(0 {vdd} 1 {vdd})
vsel109 sel109 vss pwl(0 {vdd} 1 {vdd})
vsel110 sel110 vss pwl(0 {vdd} 1 {vdd})
vsel111 sel111 vss pwl(0 {vdd} 1 {vdd})
vsel112 sel112 vss pwl(0 {vdd} 1 {vdd})
vsel113 sel113 vss pwl(0 {vdd} 1 {vdd})
vsel114 sel114 vss pwl(0 {vdd} 1 {vdd})
vsel115 sel115 vss pwl(0 {vdd} 1 {vdd})
vsel116 sel116 vss pwl(0 {vdd} 1 {vdd})
vsel117 sel117 vss pwl(0 {vdd} 1 {vdd})
vsel118 sel118 vss pwl(0 {vdd} 1 {vdd})
vsel119 sel119 vss pwl(0 {vdd} 1 {vdd})
vsel120 sel120 vss pwl(0 {vdd} 1 {vdd})
vsel121 sel121 vss pwl(0 {vdd} 1 {vdd})
vsel122 sel122 vss pwl(0 {vdd} 1 {vdd})
vsel123 sel123 vss pwl(0 {vdd} 1 {vdd})
vsel124 sel124 vss pwl(0 {vdd} 1 {vdd})
vsel125 sel125 vss pwl(0 {vdd} 1 {vdd})
vsel126 sel126 vss pwl(0 {vdd} 1 {vdd})
vsel127 sel127 vss pwl(0 {vdd} 1 {vdd})
vsel128 sel128 vss pwl(0 {vdd} 1 {vdd})
vsel129 sel129 vss pwl(0 {vdd} 1 {vdd})
vsel130 sel130 vss pwl(0 {vdd} 1 {vdd})
vsel131 sel131 vss pwl(0 {vdd} 1 {vdd})
vsel132 sel132 vss pwl(0 {vdd} 1 {vdd})
vsel133 sel133 vss pwl(0 {vdd} 1 {vdd})
vsel134 sel134 vss pwl(0 {vdd} 1 {vdd})
vsel135 sel135 vss pwl(0 {vdd} 1 {vdd})
vsel136 sel136 vss pwl(0 {vdd} 1 {vdd})
vsel137 sel137 vss pwl(0 {vdd} 1 {vdd})
vsel138 sel138 vss pwl(0 {vdd} 1 {vdd})
vsel139 sel139 vss pwl(0 {vdd} 1 {vdd})
vsel140 sel140 vss pwl(0 {vdd} 1 {vdd})
vsel141 sel141 vss pwl(0 {vdd} 1 {vdd})
vsel142 sel142 vss pwl(0 {vdd} 1 {vdd})
vsel143 sel143 vss pwl(0 {vdd} 1 {vdd})
vsel144 sel144 vss pwl(0 {vdd} 1 {vdd})
vsel145 sel145 vss pwl(0 {vdd} 1 {vdd})
vsel146 sel146 vss pwl(0 {vdd} 1 {vdd})
vsel147 sel147 vss pwl(0 {vdd} 1 {vdd})
vsel148 sel148 vss pwl(0 {vdd} 1 {vdd})
vsel149 sel149 vss pwl(0 {vdd} 1 {vdd})
vsel150 sel150 vss pwl(0 {vdd} 1 {vdd})
vsel151 sel151 vss pwl(0 {vdd} 1 {vdd})
vsel152 sel152 vss pwl(0 {vdd} 1 {vdd})
vsel153 sel153 vss pwl(0 {vdd} 1 {vdd})
vsel154 sel154 vss pwl(0 {vdd} 1 {vdd})
vsel155 sel155 vss pwl(0 {vdd} 1 {vdd})
vsel156 sel156 vss pwl(0 {vdd} 1 {vdd})
vsel157 sel157 vss pwl(0 {vdd} 1 {vdd})
vsel158 sel158 vss pwl(0 {vdd} 1 {vdd})
vsel159 sel159 vss pwl(0 {vdd} 1 {vdd})
vsel160 sel160 vss pwl(0 {vdd} 1 {vdd})
vsel161 sel161 vss pwl(0 {vdd} 1 {vdd})
vsel162 sel162 vss pwl(0 {vdd} 1 {vdd})
vsel163 sel163 vss pwl(0 {vdd} 1 {vdd})
vsel164 sel164 vss pwl(0 {vdd} 1 {vdd})
vsel165 sel165 vss pwl(0 {vdd} 1 {vdd})
vsel166 sel166 vss pwl(0 {vdd} 1 {vdd})
vsel167 sel167 vss pwl(0 {vdd} 1 {vdd})
vsel168 sel168 vss pwl(0 {vdd} 1 {vdd})
vsel169 sel169 vss pwl(0 {vdd} 1 {vdd})
vsel170 sel170 vss pwl(0 {vdd} 1 {vdd})
vsel171 sel171 vss pwl(0 {vdd} 1 {vdd})
vsel172 sel172 vss pwl(0 {vdd} 1 {vdd})
vsel173 sel173 vss pwl(0 {vdd} 1 {vdd})
vsel174 sel174 vss pwl(0 {vdd} 1 {vdd})
vsel175 sel175 vss pwl(0 {vdd} 1 {vdd})
vsel176 sel176 vss pwl(0 {vdd} 1 {vdd})
vsel177 sel177 vss pwl(0 {vdd} 1 {vdd})
vsel178 sel178 vss pwl(0 {vdd} 1 {vdd})
vsel179 sel179 vss pwl(0 {vdd} 1 {vdd})
vsel180 sel180 vss pwl(0 {vdd} 1 {vdd})
vsel181 sel181 vss pwl(0 {vdd} 1 {vdd})
vsel182 sel182 vss pwl(0 {vdd} 1 {vdd})
vsel183 sel183 vss pwl(0 {vdd} 1 {vdd})
vsel184 sel184 vss pwl(0 {vdd} 1 {vdd})
vsel185 sel185 vss pwl(0 {vdd} 1 {vdd})
vsel186 sel186 vss pwl(0 {vdd} 1 {vdd})
vsel187 sel187 vss pwl(0 {vdd} 1 {vdd})
vsel188 sel188 vss pwl(0 {vdd} 1 {vdd})
vsel189 sel189 vss pwl(0 {vdd} 1 {vdd})
vsel190 sel190 vss pwl(0 {vdd} 1 {vdd})
vsel191 sel191 vss pwl(0 {vdd} 1 {vdd})
vsel192 sel192 vss pwl(0 {vdd} 1 {vdd})
vsel193 sel193 vss pwl(0 {vdd} 1 {vdd})
vsel194 sel194 vss pwl(0 {vdd} 1 {vdd})
vsel195 sel195 vss pwl(0 {vdd} 1 {vdd})
vsel196 sel196 vss pwl(0 {vdd} 1 {vdd})
vsel197 sel197 vss pwl(0 {vdd} 1 {vdd})
vsel198 sel198 vss pwl(0 {vdd} 1 {vdd})
vsel199 sel199 vss pwl(0 {vdd} 1 {vdd})
vsel200 sel200 vss pwl(0 {vdd} 1 {vdd})
vsel201 sel201 vss pwl(0 {vdd} 1 {vdd})
vsel202 sel202 vss pwl(0 {vdd} 1 {vdd})
vsel203 sel203 vss pwl(0 {vdd} 1 {vdd})
vsel204 sel204 vss pwl(0 {vdd} 1 {vdd})
vsel205 sel205 vss pwl(0 {vdd} 1 {vdd})
vsel206 sel206 vss pwl(0 {vdd} 1 {vdd})
vsel207 sel207 vss pwl(0 {vdd} 1 {vdd})
vsel208 sel208 vss pwl(0 {vdd} 1 {vdd})
vsel209 sel209 vss pwl(0 {vdd} 1 {vdd})
vsel210 sel210 vss pwl(0 {vdd} 1 {vdd})
vsel211 sel211 vss pwl(0 {vdd} 1 {vdd})
vsel212 sel212 vss pwl(0 {vdd} 1 {vdd})
vsel213 sel213 vss pwl(0 {vdd} 1 {vdd})
vsel214 sel214 vss pwl(0 {vdd} 1 {vdd})
vsel215 sel215 vss pwl(0 {vdd} 1 {vdd})
vsel216 sel216 vss pwl(0 {vdd} 1 {vdd})
vsel217 sel217 vss pwl(0 {vdd} 1 {vdd})
vsel218 sel218 vss pwl(0 {vdd} 1 {vdd})
vsel219 sel219 vss pwl(0 {vdd} 1 {vdd})
vsel220 sel220 vss pwl(0 {vdd} 1 {vdd})
vsel221 sel221 vss pwl(0 {vdd} 1 {vdd})
vsel222 sel222 vss pwl(0 {vdd} 1 {vdd})
vsel223 sel223 vss pwl(0 {vdd} 1 {vdd})
vsel224 sel224 vss pwl(0 {vdd} 1 {vdd})
vsel225 sel225 vss pwl(0 {vdd} 1 {vdd})
vsel226 sel226 vss pwl(0 {vdd} 1 {vdd})
vsel227 sel227 vss pwl(0 {vdd} 1 {vdd})
vsel228 sel228 vss pwl(0 {vdd} 1 {vdd})
vsel229 sel229 vss pwl(0 {vdd} 1 {vdd})
vsel230 sel230 vss pwl(0 {vdd} 1 {vdd})
vsel231 sel231 vss pwl(0 {vdd} 1 {vdd})
vsel232 sel232 vss pwl(0 {vdd} 1 {vdd})
vsel233 sel233 vss pwl(0 {vdd} 1 {vdd})
vsel234 sel234 vss pwl(0 {vdd} 1 {vdd})
vsel235 sel235 vss pwl(0 {vdd} 1 {vdd})
vsel236 sel236 vss pwl(0 {vdd} 1 {vdd})
vsel237 sel237 vss pwl(0 {vdd} 1 {vdd})
vsel238 sel238 vss pwl(0 {vdd} 1 {vdd})
vsel239 sel239 vss pwl(0 {vdd} 1 {vdd})
vsel240 sel240 vss pwl(0 {vdd} 1 {vdd})
vsel241 sel241 vss pwl(0 {vdd} 1 {vdd})
vsel242 sel242 vss pwl(0 {vdd} 1 {vdd})
vsel243 sel243 vss pwl(0 {vdd} 1 {vdd})
vsel244 sel244 vss pwl(0 {vdd} 1 {vdd})
vsel245 sel245 vss pwl(0 {vdd} 1 {vdd})
vsel246 sel246 vss pwl(0 {vdd} 1 {vdd})
vsel247 sel247 vss pwl(0 {vdd} 1 {vdd})
vsel248 sel248 vss pwl(0 {vdd} 1 {vdd})
vsel249 sel249 vss pwl(0 {vdd} 1 {vdd})
vsel250 sel250 vss pwl(0 {vdd} 1 {vdd})
vsel251 sel251 vss pwl(0 {vdd} 1 {vdd})
vsel252 sel252 vss pwl(0 {vdd} 1 {vdd})
vsel253 sel253 vss pwl(0 {vdd} 1 {vdd})
vsel254 sel254 vss pwl(0 {vdd} 1 {vdd})
vsel255 sel255 vss pwl(0 {vdd} 1 {vdd})

.control
set num_threads=1
option noinit
let codes = 256
let warmup = 2
let pairs = 16
let half = vdd_level / 2
let period = 1.25e-9
let failures = 0
setplot const
let full_rise = vector(2 * pairs) * 0
let full_fall = vector(2 * pairs) * 0
let empty_rise = vector(2 * pairs) * 0
let empty_fall = vector(2 * pairs) * 0
let edges = vector(4) * 0
let rise_delay = vector(codes) * 0
let fall_delay = vector(codes) * 0
let switch_time = vector(codes) * 0
echo "measure log" > measures.log

* EDGE ARRIVALS
* The sweep is one transient at the strobe rate, one code per strobe period. Each select edge
* falls between two strobe edges at the node of its unit, placed from the arrival times at every
* stage node with all units on and with all units off.

* ALL UNITS ON
save v(in) v(out) v(xline.a0) v(xline.b0) v(xline.a1) v(xline.b1) v(xline.a2) v(xline.b2) v(xline.a3) v(xline.b3) v(xline.a4) v(xline.b4) v(xline.a5) v(xline.b5) v(xline.a6) v(xline.b6) v(xline.a7) v(xline.b7) v(xline.a8) v(xline.b8) v(xline.a9) v(xline.b9) v(xline.a10) v(xline.b10) v(xline.a11) v(xline.b11) v(xline.a12) v(xline.b12) v(xline.a13) v(xline.b13) v(xline.a14) v(xline.b14) v(xline.a15) v(xline.b15)
tran 20p 9n
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
meas tran in_rise when v(in)=$&half rise=1 >> measures.log
meas tran in_fall when v(in)=$&half fall=1 >> measures.log
meas tran out_rise when v(out)=$&half rise=1 >> measures.log
meas tran out_fall when v(out)=$&half fall=1 >> measures.log
if in_rise le 0 or in_fall le 0 or out_rise le 0 or out_fall le 0
  echo "full code: strobe edge missing"
  let failures = failures + 1
end
let edges[0] = in_rise
let edges[1] = in_fall
let edges[2] = max(edges[2], out_rise - in_rise)
let edges[3] = max(edges[3], out_fall - in_fall)
let pair = 0
while pair lt pairs
  let a_fall = -1
  let a_rise = -1
  let b_rise = -1
  let b_fall = -1
  meas tran a_fall when v(xline.a$&pair)=$&half fall=1 >> measures.log
  meas tran a_rise when v(xline.a$&pair)=$&half rise=1 >> measures.log
  meas tran b_rise when v(xline.b$&pair)=$&half rise=1 >> measures.log
  meas tran b_fall when v(xline.b$&pair)=$&half fall=1 >> measures.log
  if a_fall le 0 or a_rise le 0 or b_rise le 0 or b_fall le 0
    echo "full code: edge missing in pair $&pair"
    let failures = failures + 1
  end
  let full_rise[2 * pair] = a_fall - in_rise
  let full_fall[2 * pair] = a_rise - in_fall
  let full_rise[2 * pair + 1] = b_rise - in_rise
  let full_fall[2 * pair + 1] = b_fall - in_fall
  let pair = pair + 1
end
destroy all

* ALL UNITS OFF
let unit = 0
while unit lt 256
  alter vsel$&unit pwl = [ 0 0 1 0 ]
  let unit = unit + 1
end
save v(in) v(out) v(xline.a0) v(xline.b0) v(xline.a1) v(xline.b1) v(xline.a2) v(xline.b2) v(xline.a3) v(xline.b3) v(xline.a4) v(xline.b4) v(xline.a5) v(xline.b5) v(xline.a6) v(xline.b6) v(xline.a7) v(xline.b7) v(xline.a8) v(xline.b8) v(xline.a9) v(xline.b9) v(xline.a10) v(xline.b10) v(xline.a11) v(xline.b11) v(xline.a12) v(xline.b12) v(xline.a13) v(xline.b13) v(xline.a14) v(xline.b14) v(xline.a15) v(xline.b15)
tran 20p 9n
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
meas tran in_rise when v(in)=$&half rise=1 >> measures.log
meas tran in_fall when v(in)=$&half fall=1 >> measures.log
meas tran out_rise when v(out)=$&half rise=1 >> measures.log
meas tran out_fall when v(out)=$&half fall=1 >> measures.log
if in_rise le 0 or in_fall le 0 or out_rise le 0 or out_fall le 0
  echo "empty code: strobe edge missing"
  let failures = failures + 1
end
let edges[0] = in_rise
let edges[1] = in_fall
let edges[2] = max(edges[2], out_rise - in_rise)
let edges[3] = max(edges[3], out_fall - in_fall)
let pair = 0
while pair lt pairs
  let a_fall = -1
  let a_rise = -1
  let b_rise = -1
  let b_fall = -1
  meas tran a_fall when v(xline.a$&pair)=$&half fall=1 >> measures.log
  meas tran a_rise when v(xline.a$&pair)=$&half rise=1 >> measures.log
  meas tran b_rise when v(xline.b$&pair)=$&half rise=1 >> measures.log
  meas tran b_fall when v(xline.b$&pair)=$&half fall=1 >> measures.log
  if a_fall le 0 or a_rise le 0 or b_rise le 0 or b_fall le 0
    echo "empty code: edge missing in pair $&pair"
    let failures = failures + 1
  end
  let empty_rise[2 * pair] = a_fall - in_rise
  let empty_fall[2 * pair] = a_rise - in_fall
  let empty_rise[2 * pair + 1] = b_rise - in_rise
  let empty_fall[2 * pair + 1] = b_fall - in_fall
  let pair = pair + 1
end
destroy all

* SELECT EDGES
let unit = 0
while unit lt codes
  let pair = floor(unit / 16)
  let node = 2 * pair + unit - 2 * floor(unit / 2)
  let last_edge = edges[1] + (unit + warmup) * period
  let next_edge = edges[0] + (unit + warmup + 1) * period
  if pair gt 0
    let last_edge = last_edge + full_fall[2 * pair - 1]
    let next_edge = next_edge + full_rise[2 * pair - 1]
  end
  let stage = 2 * pair
  while stage le node
    let used = unit - 16 * pair
    let loaded_before = floor((used + 1 - stage + 2 * pair) / 2)
    let loaded_after = floor((used + 2 - stage + 2 * pair) / 2)
    if stage gt 0
      let empty_step_fall = empty_fall[stage] - empty_fall[stage - 1]
      let empty_step_rise = empty_rise[stage] - empty_rise[stage - 1]
      let full_step_fall = full_fall[stage] - full_fall[stage - 1]
      let full_step_rise = full_rise[stage] - full_rise[stage - 1]
    else
      let empty_step_fall = empty_fall[stage]
      let empty_step_rise = empty_rise[stage]
      let full_step_fall = full_fall[stage]
      let full_step_rise = full_rise[stage]
    end
    let last_edge = last_edge + empty_step_fall + (full_step_fall - empty_step_fall) * loaded_before / 8
    let next_edge = next_edge + empty_step_rise + (full_step_rise - empty_step_rise) * loaded_after / 8
    let stage = stage + 1
  end
  let start = (last_edge + next_edge) / 2 - 30e-12
  let finish = start + 60e-12
  let switch_time[unit] = start
  alter vsel$&unit pwl = [ 0 0 $&start 0 $&finish $&vdd_level ]
  let unit = unit + 1
end

* SWEEP
let tstop = edges[0] + (codes + warmup) * period + max(edges[2], edges[3]) + 500e-12
save v(in) v(out) v(xline.a0) v(xline.b0) v(xline.a1) v(xline.b1) v(xline.a2) v(xline.b2) v(xline.a3) v(xline.b3) v(xline.a4) v(xline.b4) v(xline.a5) v(xline.b5) v(xline.a6) v(xline.b6) v(xline.a7) v(xline.b7) v(xline.a8) v(xline.b8) v(xline.a9) v(xline.b9) v(xline.a10) v(xline.b10) v(xline.a11) v(xline.b11) v(xline.a12) v(xline.b12) v(xline.a13) v(xline.b13) v(xline.a14) v(xline.b14) v(xline.a15) v(xline.b15)
tran 20p $&tstop
echo "code rise_ps fall_ps" > delay_table.txt
let code = 0
while code lt codes
  let number = code + warmup + 1
  let rise = -1
  let fall = -1
  meas tran rise trig v(in) val=$&half rise=$&number targ v(out) val=$&half rise=$&number >> measures.log
  meas tran fall trig v(in) val=$&half fall=$&number targ v(out) val=$&half fall=$&number >> measures.log
  if rise le 0 or fall le 0
    echo "delay missing at code $&code"
    let failures = failures + 1
  end
  let rise_ps = rise * 1e12
  let fall_ps = fall * 1e12
  let rise_delay[code] = rise_ps
  let fall_delay[code] = fall_ps
  echo "$&code $&rise_ps $&fall_ps" >> delay_table.txt
  let code = code + 1
end

* QUIET SELECT EDGES
* A unit switched while its node moves would give one strobe edge a mixed code.
let unit = 0
let worst_disturbance = 0
while unit lt codes - 1
  let pair = floor(unit / 16)
  let quiet_from = switch_time[unit] - 60e-12
  let quiet_to = switch_time[unit] + 160e-12
  let low = -1
  let high = -1
  if unit - 2 * floor(unit / 2) lt 0.5
    meas tran low min v(xline.a$&pair) from=$&quiet_from to=$&quiet_to >> measures.log
    meas tran high max v(xline.a$&pair) from=$&quiet_from to=$&quiet_to >> measures.log
  else
    meas tran low min v(xline.b$&pair) from=$&quiet_from to=$&quiet_to >> measures.log
    meas tran high max v(xline.b$&pair) from=$&quiet_from to=$&quiet_to >> measures.log
  end
  let disturbance = min(high, vdd_level - low) / vdd_level
  if disturbance gt 0.2
    echo "unit $&unit switched while its node was moving"
    let failures = failures + 1
  end
  let worst_disturbance = max(worst_disturbance, disturbance)
  let unit = unit + 1
end

if failures gt 0
  echo "delay bench failed with $&failures faults"
  quit 1
end

* FIGURES
* The step is taken on each strobe edge and the span on the mean of the two edges.
let delay = (rise_delay + fall_delay) / 2
let fine_step_ps = 0
let least_edge_step = 1e9
let monotonic_span_ps = delay[codes - 1] - delay[0]
let rising = 1
let code = 1
while code lt codes
  let previous = code - 1
  let rise_step = rise_delay[code] - rise_delay[previous]
  let fall_step = fall_delay[code] - fall_delay[previous]
  let fine_step_ps = max(fine_step_ps, max(rise_step, fall_step))
  let least_edge_step = min(least_edge_step, min(rise_step, fall_step))
  if rising gt 0 and delay[code] le delay[previous]
    let monotonic_span_ps = delay[previous] - delay[0]
    let rising = 0
  end
  let code = code + 1
end
let duty = fall_delay - rise_delay
let duty_low = vecmin(duty)
let duty_high = vecmax(duty)
let first_delay = delay[0]
echo "code 0 delay $&first_delay ps" >> delay_table.txt
echo "least single edge step $&least_edge_step ps" >> delay_table.txt
echo "fall minus rise delay from $&duty_low to $&duty_high ps" >> delay_table.txt
echo "worst node movement at a select edge $&worst_disturbance of the supply" >> delay_table.txt
print fine_step_ps
print monotonic_span_ps
.endc
.end
