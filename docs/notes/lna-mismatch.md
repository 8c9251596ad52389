# LNA: each stage's current against the reference (review C1)

**What failed.** In the first cut each stage's replica was one RF unit: stage 1's current moved
7.0% one sigma against the reference, stage 2's 4.7%.

**Sizing.** The kit draws threshold (3.9 mV um / sqrt(WL)) and mobility per instance and a 2 nm
length error once per instance. One unit moves its current by 6.6% one sigma; M1 as one
instance of 100 fingers adds 3.5% from its one length draw. Scratch runs of 40 seeds (ideal
current into the replica, the main devices at the replica's Vds): a 12-unit replica with M1 as
20 instances of 5 fingers gave 2.29%, with M1 as 100 single instances 2.00%: twelve units alone
leave no margin under 2%.

**Design.** Replicas of 12 (stage 1) and 6 (stage 2) unit instances fed by ib_lna1 = 12 Iu and
ib_lna2 = 6 Iu (design decision 2); M1 as 25 instances of 4 fingers, M2 as 25 of 2. Both stages
have DC degeneration copied in the replica, which divides the threshold and length mismatch by
1 + gm RS: stage 1 by RS1 (7 ohm, bypassed at RF, note "LNA: a bypassed source resistor made the
input unstable below the band") with the 1.1 ohm of Ls (gm RS 0.4), stage 2 by RS2 (gm RS2 0.66).
The level-shift sinks MS and MS2 (a quarter unit each) carry 2% and 4% of ib and add 0.3% and
0.5%.

**Result.** Each stage's current per unit over the current per replica unit that its output
delivers (lna_ac: ratio1, ratio2), one sigma over the mean, at tt:
- 40 seeds (1 to 40), mismatch in every device (scratch loop, one ngspice process per seed):
  stage 1 1.12%, stage 2 1.83%;
- 40 seeds with mismatch in the LNA's devices alone: 1.52% and 1.49%; the LNA gain then moves
  0.093 dB one sigma (the LNA's own share; design decision 7 allows 0.3 dB);
- `signoff sim ... lna_ac --corner tt --samples 8`: 7 of 8 samples ran, 1.62% and 1.08%. The
  eighth voids the run: the reference's own gm R is outside its +-10% band in that sample (the
  reference's mismatch, review C1), so the rows lna_stage1_mismatch and lna_stage2_mismatch give
  no figure until the reference's mismatch is closed.
With every device in mismatch the LNA gain moves 0.49 dB one sigma (40 seeds), most of it the
reference current's 6.6%.
