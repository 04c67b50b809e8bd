* run at tt, 2.5 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=2.5
.include cells.spice
.subckt duplexer ANT RFIN PA
Rant   ANT   ant_m   6.62
Lant   ant_m 0       335p
Rlna   RFIN  lna_m   14.80
Llna   lna_m 0       387p
Rpa    PA    pa_m    5.39
Lpa    pa_m  0       432p
Kant_lna  Lant Llna  0.75
Kant_pa   Lant Lpa   0.75
Klna_pa   Llna Lpa   0.30
Cpa_off  PA  0  30f
.ends duplexer
.subckt ind A B l=100p q=15
Rloss  A  mid  {6.2832*28e9*l/q}
Lself  mid B   {l}
.ends ind
.subckt line A B
R1  A   n1  0.46
L1  n1  m1  22.2p
C1  m1  0   8.9f
R2  m1  n2  0.46
L2  n2  m2  22.2p
C2  m2  0   8.9f
R3  m2  n3  0.46
L3  n3  B   22.2p
C3  B   0   8.9f
.ends line
.subckt orivane_lna RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 IREF VCC VCC1 GND
Xcore   RFIN E1 E1B C1 X S1OUT VB3 VB4 TAP2 EN TRIM0 TRIM1 TRIM2 TRIM3 IREF        VCC VCC1 GND  core
XLE     E1     E1B    ind  l=20p
XLX     X      C1     ind  l=250p
XL1     VCC1   S1OUT  ind  l=200p
XL2     VCC    S2     ind  l=150p
Xline   S1OUT  S2IN   line
Xstage2 S2IN S2 RFOUT VB3 VB4 TAP2 VCC GND  stage2
.ends orivane_lna
Vcc    vcc    0      {vdd}
Vcc1   vcc1   0      {vdd}
Ven    en_s   0      {vdd}
Ren    en_s   en     1k
Vtrim3 trim3  0      {vdd}
Vtrim2 trim2  0      0
Vtrim1 trim1  0      0
Vtrim0 trim0  0      0
Iref   0      iref   200u
Riref  iref   0      10meg
Vsrc   src    0      dc 0 ac 1
Rsrc   src    ant    50 noisy=0
Xdup   ant    rfin   pa     duplexer
Xdut   rfin rfout en trim0 trim1 trim2 trim3 iref vcc vcc1 0  orivane_lna
Rps    rfout  0      50 noisy=0
Cps    rfout  0      20f
.control
noise v(rfout) vsrc lin 21 27e9 29e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.param vdd=2.5
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
