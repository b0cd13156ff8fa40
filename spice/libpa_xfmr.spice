* Libpa output transformer, lumped model, and its tuning capacitors

.subckt libpa_xfmr HPP HPN LPP LPN CT OUT VSS

* Windings: L(A) = 2.8 nH, L(A+B) = 11.2 nH, L(S) = 1.4 nH. Every R gives its
* winding Q = 10 at 2.4 GHz: R(A) = 4.22230, R(A+B) = 16.8892, R(S) = 2.11115 ohm.
* Each B piece carries half of R(A+B) - R(A).

* primary pieces, LPP to LPN
Rbp LPP nbp 6.33345
Lbp nbp HPP 1.20756n
Rap HPP nap 2.11115
Lap nap CT 0.933333n
Lan CT nan 0.933333n
Ran nan HPN 2.11115
Lbn HPN nbn 1.20756n
Rbn nbn LPN 6.33345

* secondary
Ls OUT ns 1.4n
Rs ns VSS 2.11115

* We chose kh = 0.5 between the two halves of A and of B. The rest follows from
* k = 0.75 for A to S, A+B to S and A to B:
*   L(A+B) = L(A) + L(B) + 2 k sqrt(L(A) L(B)) gives L(B) = 1.29381 L(A) = 3.62267 nH
*   each half is L(A) / (2 (1 + kh)) or L(B) / (2 (1 + kh))
*   A half to S is k sqrt((1 + kh) / 2) = 0.649519
*   M(B,S) = M(A+B,S) - M(A,S) = k sqrt(L(A) L(S)) since L(A+B) = 4 L(A), so a B half
*     to S is k sqrt(L(A) / L(B)) sqrt((1 + kh) / 2) = 0.571027
*   M(A,B) is spread evenly over the four A-B pairs, k (1 + kh) / 2 = 0.5625
* A balanced drive sees only the winding sums. kh and the same-side versus
* opposite-side split only set the common-mode inductance. The matrix is positive
* definite, its smallest eigenvalue being 0.32 nH.

* halves
Kaa Lap Lan 0.5
Kbb Lbp Lbn 0.5

* A to B
Kab1 Lap Lbp 0.5625
Kab2 Lap Lbn 0.5625
Kab3 Lan Lbp 0.5625
Kab4 Lan Lbn 0.5625

* to secondary
Kas1 Lap Ls 0.649519
Kas2 Lan Ls 0.649519
Kbs1 Lbp Ls 0.571027
Kbs2 Lbn Ls 0.571027

.ends libpa_xfmr


* The kit's cap_cmim is 1.5 fF/um2 plus 40 aF/um of edge with 55 mohm in series,
* so a 34.7 um square is 1.812 pF and a 16.7 um square is 0.421 pF at 2.44 GHz.
* Both are single plates well inside the 75 um x 75 um limit.

.subckt libpa_tank HPP HPN LPP LPN CT OUT VSS

Xxfmr HPP HPN LPP LPN CT OUT VSS libpa_xfmr

* C2, 1.812 pF: close to the best efficiency, and it puts the HP taps near 99 ohm
* with the LP taps still above 370 ohm
Xc2 OUT VSS cap_cmim w=34.7u l=34.7u m=1

* 0.421 pF: HP tap resonance at 2.44 GHz on top of 0.49 pF per HP tap and
* 0.164 pF per LP tap to VSS (cascode drains, wires and the limiter's sense
* plates, as the quiescent bench prints them on the extracted core at typical). To retune, take 50 fF off
* for every extra 0.1 pF on each HP tap, and about 92 fF for every extra 0.05 pF
* on each LP tap.
Xchp HPP HPN cap_cmim w=16.7u l=16.7u m=1

.ends libpa_tank
