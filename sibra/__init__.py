# SIBRA measurement code
