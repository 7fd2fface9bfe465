* Filter-mode response at the code set, for the datasheet's curve
.control
ac lin 501 100meg 350meg
let gain_db = db(v(outp) - v(outn))
wrdata response.txt gain_db
destroy all
.endc
