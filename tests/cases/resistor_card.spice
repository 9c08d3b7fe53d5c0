* made-up model card
.subckt other_res a b
.model resbody r tc1 = 9 tc2 = 9 tnom = 9
.ends other_res

.subckt demo_res r0 r1 sub mult=1
+ w=1 l=1
.param rbody0 = {demo_rs*l/w} ; body
rbody r0 r1 resbody r = {rbody0}
.model resbody r tc1 = {-1.47e-3-5e-7*demo_rs} tc2 = 2.7e-6
+ tnom = 25 ; reference
* a comment between models
.model reshead r
+ tc1=-4.3e-4
+ tc2 = -1.3e-5
.ends demo_res

.subckt open_res a b
.model resbody r tc1 = 1
