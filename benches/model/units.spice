* model: the unit capacitors at the LO, each bottom plate on a source of its own
.include "@HEADER@"
@CONDITIONS@
.include "@ROOT@/spice/cap_array.spice"
.option num_threads=1

* BOTTOM PLATES
Vu0 b0 0 dc 0 ac 1
Vu1 b1 0 dc 0 ac 1
Vu2 b2 0 dc 0 ac 1
Vu3 b3 0 dc 0 ac 1
Vu4 b4 0 dc 0 ac 1
Vu5 b5 0 dc 0 ac 1
Vu6 b6 0 dc 0 ac 1
Vu7 b7 0 dc 0 ac 1
Vu8 b8 0 dc 0 ac 1
Vu9 b9 0 dc 0 ac 1
Vu10 b10 0 dc 0 ac 1
Vu11 b11 0 dc 0 ac 1
Vu12 b12 0 dc 0 ac 1
Vu13 b13 0 dc 0 ac 1
Vu14 b14 0 dc 0 ac 1
Vu15 b15 0 dc 0 ac 1
Vu16 b16 0 dc 0 ac 1
Vu17 b17 0 dc 0 ac 1
Vu18 b18 0 dc 0 ac 1
Vu19 b19 0 dc 0 ac 1
Vu20 b20 0 dc 0 ac 1
Vu21 b21 0 dc 0 ac 1
Vu22 b22 0 dc 0 ac 1
Vu23 b23 0 dc 0 ac 1
Vu24 b24 0 dc 0 ac 1
Vu25 b25 0 dc 0 ac 1
Vu26 b26 0 dc 0 ac 1
Vu27 b27 0 dc 0 ac 1
Vu28 b28 0 dc 0 ac 1
Vu29 b29 0 dc 0 ac 1
Vu30 b30 0 dc 0 ac 1

* ARRAY, TOP PLATE AT GROUND
Xcaps b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 0 0 cap_array

.ac lin 1 2.44e9 2.44e9

.control
set num_threads=1
run

* CAPACITANCE FROM EACH SOURCE CURRENT, -imag(i)/omega
let cu0 = -imag(i(vu0))/(2*pi*2.44e9)
print cu0
let cu1 = -imag(i(vu1))/(2*pi*2.44e9)
print cu1
let cu2 = -imag(i(vu2))/(2*pi*2.44e9)
print cu2
let cu3 = -imag(i(vu3))/(2*pi*2.44e9)
print cu3
let cu4 = -imag(i(vu4))/(2*pi*2.44e9)
print cu4
let cu5 = -imag(i(vu5))/(2*pi*2.44e9)
print cu5
let cu6 = -imag(i(vu6))/(2*pi*2.44e9)
print cu6
let cu7 = -imag(i(vu7))/(2*pi*2.44e9)
print cu7
let cu8 = -imag(i(vu8))/(2*pi*2.44e9)
print cu8
let cu9 = -imag(i(vu9))/(2*pi*2.44e9)
print cu9
let cu10 = -imag(i(vu10))/(2*pi*2.44e9)
print cu10
let cu11 = -imag(i(vu11))/(2*pi*2.44e9)
print cu11
let cu12 = -imag(i(vu12))/(2*pi*2.44e9)
print cu12
let cu13 = -imag(i(vu13))/(2*pi*2.44e9)
print cu13
let cu14 = -imag(i(vu14))/(2*pi*2.44e9)
print cu14
let cu15 = -imag(i(vu15))/(2*pi*2.44e9)
print cu15
let cu16 = -imag(i(vu16))/(2*pi*2.44e9)
print cu16
let cu17 = -imag(i(vu17))/(2*pi*2.44e9)
print cu17
let cu18 = -imag(i(vu18))/(2*pi*2.44e9)
print cu18
let cu19 = -imag(i(vu19))/(2*pi*2.44e9)
print cu19
let cu20 = -imag(i(vu20))/(2*pi*2.44e9)
print cu20
let cu21 = -imag(i(vu21))/(2*pi*2.44e9)
print cu21
let cu22 = -imag(i(vu22))/(2*pi*2.44e9)
print cu22
let cu23 = -imag(i(vu23))/(2*pi*2.44e9)
print cu23
let cu24 = -imag(i(vu24))/(2*pi*2.44e9)
print cu24
let cu25 = -imag(i(vu25))/(2*pi*2.44e9)
print cu25
let cu26 = -imag(i(vu26))/(2*pi*2.44e9)
print cu26
let cu27 = -imag(i(vu27))/(2*pi*2.44e9)
print cu27
let cu28 = -imag(i(vu28))/(2*pi*2.44e9)
print cu28
let cu29 = -imag(i(vu29))/(2*pi*2.44e9)
print cu29
let cu30 = -imag(i(vu30))/(2*pi*2.44e9)
print cu30
.endc
.end
