* Stand-in top level of the model current bench

.include model_current_load.spice

.subckt isspra_top vdd vss inp inn iref div8 out
xload vdd vss inp inn iref div8 out model_current_load
.ends isspra_top
