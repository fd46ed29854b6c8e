one resistor's noise at two nodes through known dividers
* Rn's noise reaches x through Rn||Ra (0.75 of its own), a at half of x and b
* at three quarters of x. Rq's noise reaches only c, at half of its own, and
* so does the input. Every other part is noiseless.
Vbias top 0 DC 1
Ra top x 3k noisy=0
Rn x 0 1k
Ebuf xb 0 x 0 1
Ra1 xb a 2k noisy=0
Rb1 a 0 2k noisy=0
Ra2 xb b 1k noisy=0
Rb2 b 0 3k noisy=0
Vin in 0 DC 0 AC 1
Rs in c 1k noisy=0
Rq c 0 1k
