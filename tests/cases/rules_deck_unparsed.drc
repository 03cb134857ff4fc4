# Hand-written test input: an output statement whose message is built at run time.
end.().output("M2.c", "Min. Metal2 enclosure of Via1 = 0.005")
end.().output("M2.d", msg_m2_d)
