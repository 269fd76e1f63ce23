# VCO: tail source above the kit's device width

## 1 Seen

The first transient of the VCO stopped with "could not find a valid modelname" for the tail source, drawn as one nfet_01v8 of W = 1050 um, L = 1 um, nf = 210.

## 2 Cause

The kit's model bins end at a total width of 1000 um a device, whatever the finger count.

## 3 Fix

The always-on part of the tail source is two devices of 505 um in parallel. Every other device stays under 1000 um.
