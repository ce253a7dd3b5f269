* lna915 model bench: the fitted Verilog-A model at the trimmed codes
.include header.spice
.include model_card.spice

vsupply vdd 0 {vdd}

* port EMF: two tones of tone_emf volts peak each, eased in over 20 ns, and the AC drive
.param tone_emf=0
btonep tonep 0 v={tone_emf/2}*(sin(6.283185307*914e6*time)+sin(6.283185307*916e6*time))*min(time/20n,1)
btonen tonen 0 v={-tone_emf/2}*(sin(6.283185307*914e6*time)+sin(6.283185307*916e6*time))*min(time/20n,1)
vsp ep tonep dc 0 ac 0.5
vsn en tonen dc 0 ac -0.5
rsp ep inp 50
rsn en inn 50

* Q code pins
.param qcode=0
vq4 q4 0 {vdd*floor(qcode/16)}
vq3 q3 0 {vdd*(floor(qcode/8)-2*floor(qcode/16))}
vq2 q2 0 {vdd*(floor(qcode/4)-2*floor(qcode/8))}
vq1 q1 0 {vdd*(floor(qcode/2)-2*floor(qcode/4))}
vq0 q0 0 {vdd*(qcode-2*floor(qcode/2))}

* model in normal mode, with the mixer load and the tank probe
vten ten 0 0
.param pd=0
vpd pd 0 {vdd*pd}
nlna inp inn outp outn tp tn det ten pd q4 q3 q2 q1 q0 vdd 0 lna915_fit
cloadp outp 0 0.5p
cloadn outn 0 0.5p
itank tn tp dc 0 ac 0

* Q cell alone: tank nodes driven about VDD, with the coil opened in the card
vdopen vdo 0 0
btpo tpo_src 0 v=v(vdd)+v(vdo)/2
btno tno_src 0 v=v(vdd)-v(vdo)/2
vopenp tpo_src tpo 0
vopenn tno_src tno 0
nopen 0 0 outpo outno tpo tno deto 0 0 q4 q3 q2 q1 q0 vdd 0 lna915_open
.end
