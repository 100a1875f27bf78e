v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wpair=@wpair lpair=@lpair nfpair=@nfpair wicas=@wicas nficas=@nficas wnb=@wnb mdega=@mdega mdegb=@mdegb mdegc=@mdegc lunit=@lunit wtail=@wtail ltail=@ltail wtcas=@wtcas ltcas=@ltcas wfold=@wfold lfold=@lfold wfc=@wfc lfc=@lfc nffc=@nffc wvfc=@wvfc lvfc=@lvfc kbias=@kbias kref=@kref kcopy=@kcopy wcas=@wcas lcas=@lcas nmain=@nmain kshare=@kshare ncr=@ncr wvcp=@wvcp lvcp=@lvcp micas=@micas kvcp=@kvcp wnd=@wnd kns=@kns kka=@kka kks=@kks mkr=@mkr lkt=@lkt wkt=@wkt lkc=@lkc wkc=@wkc lkl=@lkl wkl=@wkl lcatch=@lcatch wcatch=@wcatch nfcatch=@nfcatch"
template="name=x1 wpair=100 lpair=0.9 nfpair=8 wicas=100 nficas=8 wnb=1 mdega=32 mdegb=34 mdegc=35 lunit=9.5 wtail=24 ltail=4 wtcas=18 ltcas=0.5 wfold=64 lfold=4 wfc=24 lfc=0.5 nffc=1 wvfc=1.3 lvfc=2.5 kbias=0.25 kref=0.947 kcopy=0.9483 wcas=0.42 lcas=0.5 nmain=249 kshare=1 ncr=190 wvcp=1.8 lvcp=4 micas=1 kvcp=0.75 wnd=4 kns=0.41 kka=0.75 kks=0.68 mkr=71 lkt=2 wkt=24 lkc=0.5 wkc=2 lkl=0.5 wkl=2 lcatch=0.5 wcatch=10 nfcatch=2"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 200 100 200 {}
L 4 -100 -20 -100 200 {}
L 4 100 -20 100 200 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INP dir=in}
L 4 -120 0 -100 0 {}
T {INP} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
L 4 -120 20 -100 20 {}
T {INN} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=VCM dir=in}
L 4 -120 180 -100 180 {}
T {VCM} -95 174 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=SUMP dir=out}
L 4 100 0 120 0 {}
T {SUMP} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=SUMN dir=out}
L 4 100 20 120 20 {}
T {SUMN} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ITAIL dir=in}
L 4 -120 40 -100 40 {}
T {ITAIL} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=IC dir=in}
L 4 -120 60 -100 60 {}
T {IC} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=NCASC dir=in}
L 4 -120 80 -100 80 {}
T {NCASC} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=TRIM3 dir=in}
L 4 -120 100 -100 100 {}
T {TRIM3} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=TRIM2 dir=in}
L 4 -120 120 -100 120 {}
T {TRIM2} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=TRIM1 dir=in}
L 4 -120 140 -100 140 {}
T {TRIM1} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=TRIM0 dir=in}
L 4 -120 160 -100 160 {}
T {TRIM0} -95 154 0 0 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
L 4 0 -40 0 -20 {}
T {VDD} 5 -35 0 0 0.2 0.2 {}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
L 4 0 200 0 220 {}
T {VSS} 5 202 0 0 0.2 0.2 {}
T {@symname} -40 170 0 0 0.25 0.25 {}
T {@name} 105 -35 0 0 0.2 0.2 {}
