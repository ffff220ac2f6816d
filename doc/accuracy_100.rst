Accuracy over 100 mismatch samples
==================================

.. Written by benches/record_accuracy.py (make accuracy-100); edit that script, not this file.

The accuracy bench ran 100 fixed-seed mismatch samples at each corner below (``signoff sim signoff/swaldo.toml accuracy --corner CORNER --samples 100``, commit 2b353c1, with the drawn blocks extracted). The trimmed error is the worst of four plateaus after calibration, the untrimmed error the worst of four with the code forced to mid-scale.

======== ======= ========== ========== ========== ========== ============ ============ ============ ===========
Corner   Samples Trimmed    Trimmed    Trimmed    Trimmed    Untrimmed    Untrimmed    Untrimmed    Codes
                 mean (mV)  sigma (mV) mean + 3   worst (mV) mean (mV)    sigma (mV)   worst (mV)
                                       sigma (mV)
======== ======= ========== ========== ========== ========== ============ ============ ============ ===========
tt       100     1.80       0.36       2.88       2.71       1.47         0.46         2.77         27 to 34
ss_cold  100     1.33       0.33       2.31       2.17       1.10         0.41         2.37         28 to 34
ss_hot   100     1.98       0.35       3.03       2.90       1.67         0.47         3.01         27 to 34
ff_hot   100     8.44       0.63       10.32      9.76       8.10         0.63         9.59         27 to 35
======== ======= ========== ========== ========== ========== ============ ============ ============ ===========

.. image:: accuracy_100.png
