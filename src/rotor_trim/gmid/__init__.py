"""gm/ID tables of nfet_01v8 and pfet_01v8"""
