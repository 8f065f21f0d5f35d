* ============================================================================
* wake_measure.inc   first code after sleep against the steady code
* ============================================================================
* Frame 0 follows reset, frame 1 is the steady frame, and the third done
* pulse belongs to the first frame after sleep. A code is read on the falling
* edge of done, when it has been stable for a whole cycle.
.meas tran code_steady find v(code) when v(done)=0.5 fall=2
.meas tran code_wake find v(code) when v(done)=0.5 fall=3
.meas tran wake_error_lsb param='abs(code_wake - code_steady)'
