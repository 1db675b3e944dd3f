* Made-up extraction for tests/falselock_path.test. The orbit of OUT0N-VSS under R2 is
* OUT0N, OUT2N, OUT0P, OUT2P: 3, 2, 0 and 0 fF, differences 1, 2, 0 and -3 fF. OUT1P-S3
* 0.5 fF and the rest of its orbit none: 0.5 and -0.5 fF. The four VDD capacitors of
* stages 1 and 3 are equal: no difference. Root of the sum of squares: sqrt(14.5) fF.
C1 out0n VSS 3e-15
C2 OUT2N VSS 2e-15
C3 OUT1P s3 0.5f
C4 OUT3N VDD 1e-15
C5 OUT1P VDD 1e-15
C6 OUT1N VDD 1e-15
C7 OUT3P VDD 1e-15
