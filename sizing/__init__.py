# Loop-filter sizing study
