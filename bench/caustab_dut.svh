// THE MODEL UNDER TEST
// Included at the top of each Icarus bench of the caustab model: its ports
// as signals, and the model on them. tones.svh, included after it, drives
// vin and reads vout.
real vin;
logic mode;
real vout, vcm, gain_db, nf_db, iip3_hi_dbm;

caustab dut (
    .vin(vin), .mode(mode), .vout(vout), .vcm(vcm),
    .gain_db(gain_db), .nf_db(nf_db), .iip3_hi_dbm(iip3_hi_dbm)
);
