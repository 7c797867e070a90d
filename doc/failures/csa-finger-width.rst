CSA input device without a model
================================

The first operating point of the CSA stopped with "could not find a valid modelname" for the input device
(W 5700 um in 57 fingers, L 0.35 um), in a scratch deck without the project's ngspice settings.

Cause
  The kit's pfet bins end at a width of 100 um. ngspice bins by the width of one finger only with
  ``ngbehavior=hsa`` set, and 5700 um over 57 fingers rounds to just above 100 um.

Fix
  The input device has 60 fingers of 95 um. Every bench runs with ``ngbehavior=hsa``, which signoff sets,
  so the bins are chosen by finger width as in the kit's layout.
