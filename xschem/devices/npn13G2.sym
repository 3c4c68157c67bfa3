v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=vertical_npn
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n m=@Nx"
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
template="name=Q1
model=npn13G2
spiceprefix=X
Nx=1
selft=1
"
}
V {}
S {}
E {}
L 4 0 -30 0 30 {}
L 4 -20 0 0 0 {}
L 4 0 10 20 30 {}
L 4 0 -10 20 -30 {}
B 5 17.5 -32.5 22.5 -27.5 {name=C dir=inout sim_pinnumber=1}
B 5 -22.5 -2.5 -17.5 2.5 {name=B dir=in sim_pinnumber=2}
B 5 17.5 27.5 22.5 32.5 {name=E dir=inout sim_pinnumber=3}
B 5 17.5 -2.5 22.5 2.5 {name=S dir=in sim_pinnumber=4}
T {@name} 22.5 -27.5 0 0 0.2 0.2 {}
T {@model Nx=@Nx selft=@selft} 22.5 11.25 0 0 0.2 0.2 {}
