* model: the unit capacitors at the LO, each bottom plate on a source of its own
.include "@HEADER@"
@CONDITIONS@
.include "@ROOT@/spice/cap_array.spice"
.option num_threads=1

* BOTTOM PLATES
* Each source drives its plate through 50 ohms. The capacitance comes from the imaginary part
* of the impedance that the source sees, to which the resistor adds nothing.
Vu0 s0 0 dc 0 ac 1
Ru0 s0 b0 50
Vu1 s1 0 dc 0 ac 1
Ru1 s1 b1 50
Vu2 s2 0 dc 0 ac 1
Ru2 s2 b2 50
Vu3 s3 0 dc 0 ac 1
Ru3 s3 b3 50
Vu4 s4 0 dc 0 ac 1
Ru4 s4 b4 50
Vu5 s5 0 dc 0 ac 1
Ru5 s5 b5 50
Vu6 s6 0 dc 0 ac 1
Ru6 s6 b6 50
Vu7 s7 0 dc 0 ac 1
Ru7 s7 b7 50
Vu8 s8 0 dc 0 ac 1
Ru8 s8 b8 50
Vu9 s9 0 dc 0 ac 1
Ru9 s9 b9 50
Vu10 s10 0 dc 0 ac 1
Ru10 s10 b10 50
Vu11 s11 0 dc 0 ac 1
Ru11 s11 b11 50
Vu12 s12 0 dc 0 ac 1
Ru12 s12 b12 50
Vu13 s13 0 dc 0 ac 1
Ru13 s13 b13 50
Vu14 s14 0 dc 0 ac 1
Ru14 s14 b14 50
Vu15 s15 0 dc 0 ac 1
Ru15 s15 b15 50
Vu16 s16 0 dc 0 ac 1
Ru16 s16 b16 50
Vu17 s17 0 dc 0 ac 1
Ru17 s17 b17 50
Vu18 s18 0 dc 0 ac 1
Ru18 s18 b18 50
Vu19 s19 0 dc 0 ac 1
Ru19 s19 b19 50
Vu20 s20 0 dc 0 ac 1
Ru20 s20 b20 50
Vu21 s21 0 dc 0 ac 1
Ru21 s21 b21 50
Vu22 s22 0 dc 0 ac 1
Ru22 s22 b22 50
Vu23 s23 0 dc 0 ac 1
Ru23 s23 b23 50
Vu24 s24 0 dc 0 ac 1
Ru24 s24 b24 50
Vu25 s25 0 dc 0 ac 1
Ru25 s25 b25 50
Vu26 s26 0 dc 0 ac 1
Ru26 s26 b26 50
Vu27 s27 0 dc 0 ac 1
Ru27 s27 b27 50
Vu28 s28 0 dc 0 ac 1
Ru28 s28 b28 50
Vu29 s29 0 dc 0 ac 1
Ru29 s29 b29 50
Vu30 s30 0 dc 0 ac 1
Ru30 s30 b30 50

* ARRAY, TOP PLATE AT GROUND
Xcaps b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 0 0 cap_array

.ac lin 1 2.44e9 2.44e9

.control
set num_threads=1
run

* CAPACITANCE FROM EACH SOURCE, 1/(omega imag(1/i))
let cu0 = 1/(2*pi*2.44e9*imag(1/i(vu0)))
print cu0
let cu1 = 1/(2*pi*2.44e9*imag(1/i(vu1)))
print cu1
let cu2 = 1/(2*pi*2.44e9*imag(1/i(vu2)))
print cu2
let cu3 = 1/(2*pi*2.44e9*imag(1/i(vu3)))
print cu3
let cu4 = 1/(2*pi*2.44e9*imag(1/i(vu4)))
print cu4
let cu5 = 1/(2*pi*2.44e9*imag(1/i(vu5)))
print cu5
let cu6 = 1/(2*pi*2.44e9*imag(1/i(vu6)))
print cu6
let cu7 = 1/(2*pi*2.44e9*imag(1/i(vu7)))
print cu7
let cu8 = 1/(2*pi*2.44e9*imag(1/i(vu8)))
print cu8
let cu9 = 1/(2*pi*2.44e9*imag(1/i(vu9)))
print cu9
let cu10 = 1/(2*pi*2.44e9*imag(1/i(vu10)))
print cu10
let cu11 = 1/(2*pi*2.44e9*imag(1/i(vu11)))
print cu11
let cu12 = 1/(2*pi*2.44e9*imag(1/i(vu12)))
print cu12
let cu13 = 1/(2*pi*2.44e9*imag(1/i(vu13)))
print cu13
let cu14 = 1/(2*pi*2.44e9*imag(1/i(vu14)))
print cu14
let cu15 = 1/(2*pi*2.44e9*imag(1/i(vu15)))
print cu15
let cu16 = 1/(2*pi*2.44e9*imag(1/i(vu16)))
print cu16
let cu17 = 1/(2*pi*2.44e9*imag(1/i(vu17)))
print cu17
let cu18 = 1/(2*pi*2.44e9*imag(1/i(vu18)))
print cu18
let cu19 = 1/(2*pi*2.44e9*imag(1/i(vu19)))
print cu19
let cu20 = 1/(2*pi*2.44e9*imag(1/i(vu20)))
print cu20
let cu21 = 1/(2*pi*2.44e9*imag(1/i(vu21)))
print cu21
let cu22 = 1/(2*pi*2.44e9*imag(1/i(vu22)))
print cu22
let cu23 = 1/(2*pi*2.44e9*imag(1/i(vu23)))
print cu23
let cu24 = 1/(2*pi*2.44e9*imag(1/i(vu24)))
print cu24
let cu25 = 1/(2*pi*2.44e9*imag(1/i(vu25)))
print cu25
let cu26 = 1/(2*pi*2.44e9*imag(1/i(vu26)))
print cu26
let cu27 = 1/(2*pi*2.44e9*imag(1/i(vu27)))
print cu27
let cu28 = 1/(2*pi*2.44e9*imag(1/i(vu28)))
print cu28
let cu29 = 1/(2*pi*2.44e9*imag(1/i(vu29)))
print cu29
let cu30 = 1/(2*pi*2.44e9*imag(1/i(vu30)))
print cu30
.endc
.end
