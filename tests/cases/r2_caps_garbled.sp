* Made-up extraction with a garbled value
C1 out0n VSS 3e-1x5
