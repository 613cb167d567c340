* otp128 and the levels above its leaf cells and the drawn column
.include ../cells/otp128.spice
.include ../cells/otp_rowdrv.spice
.include ../cells/otp_pgmdrv.spice
.include ../cells/otp_replica.spice
.include ../cells/otp_timing.spice
