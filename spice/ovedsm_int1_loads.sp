* ovedsm_int1 loads: estimated wiring and well junctions of an instance named xint1
* The drawn core holds kit devices only, so what its layout adds and what
* extraction cannot give is attached here, by hierarchical node name, wherever a
* testbench or level places xint1, with its outputs on nets v1p and v1n. Include
* it right after the instance. OTA1 brings its own wiring from its extracted
* layout, so none of its nets is estimated here.

* p-well to deep n-well of each input switch, as drawn (4.32 by 5.15 um)
Xint1wellp xint1.xs1p.well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=22.25 perim=18.94
Xint1welln xint1.xs1n.well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=22.25 perim=18.94

* switch outputs
Cint1outp xint1.cs1ap vss 3f
Cint1outn xint1.cs1an vss 3f

* summing nodes and plates
Cint1sump xint1.sump vss 10f
Cint1sumn xint1.sumn vss 10f
Cint1platep xint1.cs1bp vss 8f
Cint1platen xint1.cs1bn vss 8f
Cint1v1p v1p vss 20f
Cint1v1n v1n vss 20f
* mim bottom plates, met3 to substrate, 25 fF a unit
Cint1bcsp xint1.cs1ap vss 25f
Cint1bcsn xint1.cs1an vss 25f
Cint1bcip v1p vss 125f
Cint1bcin v1n vss 125f
