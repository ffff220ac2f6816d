Accuracy over 100 mismatch samples
==================================

.. Written by benches/record_accuracy.py (make accuracy-100); edit that script, not this file.

The accuracy bench ran 100 fixed-seed mismatch samples at each corner below (``signoff sim signoff/swaldo.toml accuracy --corner CORNER --samples 100``, commit 584fb67, with the drawn blocks extracted). The trimmed error is the worst of four plateaus after calibration, the untrimmed error the worst of four with the code forced to mid-scale.

======== ======= ========== ========== ========== ============ ============ ============ ===========
Corner   Samples Trimmed    Trimmed    Trimmed    Untrimmed    Untrimmed    Untrimmed    Codes
                 mean (mV)  sigma (mV) worst (mV) mean (mV)    sigma (mV)   worst (mV)
======== ======= ========== ========== ========== ============ ============ ============ ===========
ss_cold  100     2.07       0.17       2.45       2.49         0.47         4.02         27 to 35
ff_hot   100     10.34      0.57       11.85      9.84         0.72         11.67        27 to 35
======== ======= ========== ========== ========== ============ ============ ============ ===========

.. image:: accuracy_100.png
