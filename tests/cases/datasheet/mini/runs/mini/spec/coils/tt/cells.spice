* The cells of bench coils
