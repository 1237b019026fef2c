* Pitra model: capacitor ratio of one capnet half

* supplies
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VCM vcm 0 {vdd/2}

* amplify phase: output reset open
VP1E p1e 0 0
VP1EB p1eb 0 {vdd}

* summing node held as a virtual ground; bottom plate and output driven in turn
VSUM sum 0 {vdd/2}
VBOT bot 0 dc {vdd/2} ac 1
VOUT out 0 dc {vdd/2} ac 0

XCAP bot sum out vcm p1e p1eb vdda vssa capnet

.control
set num_threads=1

* charge into the summing node from the bottom plate, then from the output
ac lin 1 1meg 1meg
let i_sample = mag(i(VSUM))
alter VBOT acmag=0
alter VOUT acmag=1
ac lin 1 1meg 1meg
let i_feedback = mag(i(VSUM))
let ratio = ac1.i_sample / i_feedback
print ratio
.endc
.end
